# Mismatch in the injected-cycle error

## How the runs work

ASAP7 has no mismatch models, so mismatch is a fixed-seed threshold shift (`delvtrand`) on every device of chosen cells, drawn from numpy's default generator with sigma = sigma_vt1 / sqrt(nfin) (sigma_vt1 = 15 mV at every corner). `bench/mismatch.py` writes the netlist copy and draws cell by cell in the order it is given, so a seed means the same shifts in every bench that names the same cells. A cell's devices share one definition, so only a cell placed once in the loop gets mismatch between the devices it compares: the mux (`sia_mux`), and the detector with the pump (`sia_pfd`, `sia_cp`). The reference stages and the ring's stages share `sia_stage`; their delay mismatch moves the shaped reference at the mux and at the detector alike and so hardly touches the injected cycle, which these runs do not cover.

`make mismatch` runs, at tt, ss and ff and one ngspice process at a time in each:

- the mux bench with `MISMATCH_SEEDS=20`: after its own run it reruns the three compared windows at the matched band and vctrl for each seed of `sia_mux` and prints the signed ref-to-fb skew of each;
- the detector bench with `MISMATCH_SEEDS=20`: instead of its sweep it places two windows at ±5 ps (closed the counter's lag after the later edge, from a run of the reference stages alone) and takes the static offset as the zero of the line through their vctrl steps, for the matched detector and pump and for each seed of `sia_pfd` and `sia_cp`;
- `bench/mismatch_table.py`, which writes `bench/mismatch_seeds.toml` from the two benches' output.

A seed moves the injected-cycle error by its change of mux skew (reference path less ring path) and by minus its change of static offset (fb less reference), because the injected edge leaves the mux on the reference's path and the loop settles where the detector and pump leave vctrl alone. The table keeps, per corner and block, the seed that moves the error furthest in the direction of the matched loop's own error. That direction comes from the matched loop bench at tt (injected_signed_ps = -2.426, the injected cycle short; see `doc/notes/mux-ref-stage.md`). The loop has no matched figure at ss or ff on this tree, so there the table takes the direction in which the two blocks' worst seeds together move the error further.

The loop bench applies the table's mux seed to `sia_mux` and its detector seed to `sia_pfd` and `sia_cp` at its corner, in every deck of the run, presets too. Its injected_error_ps therefore holds the matched loop's error and the worst shift of both blocks' mismatch in the same direction. `--matched` runs it without them.

## Figures

SEED_RESULTS

## The loop with the worst seeds

LOOP_RESULTS
