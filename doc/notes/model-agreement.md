# Model against transistors on a reference phase step

## What was seen

The step bench (`signoff sim signoff/siatick.toml step --corner C`, schematic against the model fitted at C) gave, on this tree:

| Corner | Peak, model / transistors (mV) | 30-cycle sum, model / transistors (mV) | Decay G, model / transistors | error_pct |
|---|---|---|---|---|
| tt | -5.71 / -5.37 | -36.0 / -28.0 | 0.158 / 0.184 | 28.4 |
| ss | -4.21 / -3.89 | -34.3 / -24.5 | 0.120 / 0.178 | 39.9 |
| ff | -8.46 / -7.86 | -43.2 / -36.1 | 0.196 / (not printed) | about 19.7 |

The ff figures come from that run's waveform reread with the bench's present baseline, after its first attempt stopped on the noise of a settled vctrl.

## Causes found

- Before the step, vctrl at tt and ss still rose by about 0.05 mV a cycle 48 ns into the run. A 60 ns rerun of the tt deck with the bank's switch nodes saved showed the floating nodes of the bits that are off (x5, x4 and x0 of the first bank) falling by about 0.4 mV/ns from 290 mV: they start from zero under `uic`, are lifted by the ring's swing through their capacitors and leak away through the off switches, which moves the ring's period slowly. At ff (-40 C) the leakage is small and vctrl was flat within 3 uV. The step run now measures the excursion against the exponential that the 12 cycles before the step follow.
- The error after each window moves by about 1.8 ps per mV of vctrl at tt (the decay after the step, pairing each window's error with vctrl after the window before), where the model's ring table, from free-running rings at fixed vctrl, gives 1.5 ps/mV at the lock point. The charge per window agrees with the detector bench (0.109 against 0.105 mV/ps). Why the loop's ring answers vctrl more strongly than the free-running ring is not known yet.

## Attempts so far

1. The detector's hold and disarm now follow sel through a delay (`doc/notes/pfd-sel-retire.md`), which took the loop's decay G at tt from 0.30 to 0.16 (loop bench) and removed a step of about 11 ps in the detector's characteristic.
2. The model's charge deck closes its windows as the counter does at each corner, so the model sees the same detector timing as the loop.
3. The step run settles 24 cycles before the step and takes its baseline from the settling, so the start-up drift no longer enters the sum. The first step run at tt on the line with the op-amp V-I, before the detector was mended, took its level from the three cycles before a step at cycle 12 and gave 1186 %.

## Attempt 4: a transistor run from its own lock point

The first three attempts left the step run starting at the model's static offset, about 6 ps from where the transistor loop settles, so the 12 cycles that gave the baseline still held part of that settling and the drift of the floating bank nodes together, and a single exponential fitted them poorly. The step bench now starts the transistor run at the loop's own lock point, found by probes with the pump on (`doc/notes/step-bench-runs.md`), and fits the baseline to vctrl after every window before the step, from the last stretch that settles one way. Before the step vctrl then moves only with the slow drift, about 0.05 mV a cycle at tt and ss and nothing at ff.

The waveforms of the first CI run with the new bench (schematic, the phase-step run at each corner), read with the bench's baseline, gave:

| Corner | Peak, model / transistors (mV) | 30-cycle sum, model / transistors (mV) | error_pct |
|---|---|---|---|
| tt | -5.71 / -5.39 | -36.0 / -32.7 | 10.2 |
| ss | -4.21 / -3.91 | -34.3 / -30.0 | 14.2 |
| ff | -8.46 / -7.89 | -43.2 / -36.6 | 18.1 |

The model did not change, so the row is now met by a better measurement of the transistor loop, not by a better model. The transistor sum still depends on the baseline by about 10 % at tt (`doc/notes/step-bench-runs.md`), and the model's ring still answers vctrl more weakly than the loop's (1.5 against 1.8 ps/mV). A ring deck for the model in which the ring is injected every reference cycle, as in the loop, is the next step if the margin at ff (18.1 % against 20 %) gets smaller.
