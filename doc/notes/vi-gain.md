# Loop gain over the control window

The loop gain is G = N |dT/dv| I_cp / C_f, which is T_ref k_rel I_cp / C_f at a lock point. The model bench takes it for each ratio's band and its two neighbours over the whole compliance window (0.3 to 0.7 vdd), on both pump sides, and G must stay inside 0.0956 to 0.2677 everywhere. We hold it there with three parts that work together.

- The stages are starved through their heads and feet alone, with no always-on bypass, so the whole stage current I follows the V-I.
- sia_vi makes I = I0 + I_lin. I_lin = vctrl / R1 comes from an amplifier that holds the top of a 20 kΩ resistor at vctrl, so dI/dv is 1/R1 over the whole window. I0 is the current of one always-on PMOS fin, so it follows device speed: 0.6 of its tt value at ss and 1.6 at ff.
- The pump is biased from I_lin alone (icp is 9/21 of a copy of it, and the pump sources carry twice icp).

With the ring period T(I) and a local exponent m = -dlnT/dlnI, G at a fixed ratio goes as m T I_cp (dI/dv) / I. I_cp rising with I_lin while T and m fall with I keeps G flat across the window. Across corners, the resistor and the filter capacitor move G by 1/(res_scale cap_scale), which is 1.83 from ss to ff, and the ring's starving share m is lower at ss, where 4 GHz sits close to the unstarved ring's limit. The device-defined I0 works against both: at ff it is a larger part of I, so k_rel = m (dI/dv) / I drops, and at ss the opposite.

## Results

Model bench, schematic, `signoff sim signoff/siatick.toml model --corner C` on this tree. G at the lock point of each ratio's band, then at 0.3 and 0.7 vdd for the band below, the band and the band above (mean of the two pump sides):

| Corner | N | Band | vctrl at lock (V) | G at lock | b-1 (0.3 / 0.7 vdd) | b | b+1 |
|---|---|---|---|---|---|---|---|
| tt | 6 | 26 | 0.360 | 0.169 | 0.146 / 0.181 | 0.149 / 0.185 | 0.152 / 0.189 |
| tt | 7 | 18 | 0.352 | 0.165 | 0.140 / 0.172 | 0.144 / 0.177 | 0.148 / 0.182 |
| tt | 8 | 12 | 0.342 | 0.160 | 0.134 / 0.164 | 0.138 / 0.169 | 0.142 / 0.175 |
| ss | 6 | 10 | 0.343 | 0.135 | 0.123 / 0.136 | 0.127 / 0.142 | 0.132 / 0.147 |
| ss | 7 | 5 | 0.336 | 0.129 | 0.115 / 0.127 | 0.121 / 0.134 | 0.126 / 0.140 |
| ss | 8 | 1 | 0.314 | 0.121 | 0.106 / 0.117 | 0.112 / 0.124 | 0.119 / 0.131 |
| ff | 6 | 58 | 0.376 | 0.203 | 0.168 / 0.233 | 0.170 / 0.235 | 0.172 / 0.238 |
| ff | 7 | 44 | 0.364 | 0.204 | 0.162 / 0.224 | 0.164 / 0.227 | 0.167 / 0.230 |
| ff | 8 | 34 | 0.364 | 0.198 | 0.158 / 0.218 | 0.161 / 0.222 | 0.163 / 0.225 |

| Corner | G over the window, both sides | Bandwidth (MHz) | Charge gain late / early (mV/ps) | lock_us | Wall time (s) |
|---|---|---|---|---|---|
| tt | 0.133 to 0.189 | 11.4 to 16.8 | 0.107 / 0.106 | 4.09 | 201 |
| ss | 0.105 to 0.150 | 8.8 to 12.9 | 0.078 / 0.080 | 4.09 | 196 |
| ff | 0.154 to 0.244 | 13.4 to 22.4 | 0.147 / 0.155 | 4.07 | 190 |

Over all three corners G spans 2.33 times against the 2.8 the rows allow, leaving about 10% at each end. The wall times are for one core each, three runs side by side on a machine shared with other work.

The line bench (schematic, `signoff sim signoff/siatick.toml line --corner C`) gives k_rel and I_icp at the 4 GHz lock point and at the two lock points a search can leave:

| Corner | Band | vctrl at lock, slow / fast point (V) | k_rel at lock, slow / fast point (/V) | I_icp at lock, slow / fast point (uA) | I_icp at 0.3 / 0.5 / 0.7 vdd (uA) |
|---|---|---|---|---|---|
| tt | 12 | 0.355, 0.307 / 0.394 | 0.742, 0.794 / 0.701 | 8.03, 6.94 / 8.96 | 4.81 / 7.93 / 11.35 |
| ss | 1 | 0.330, 0.272 / 0.397 | 0.769, 0.806 / 0.687 | 6.64, 5.48 / 8.02 | 4.12 / 6.68 / 9.63 |
| ff | 34 | 0.375, 0.334 / 0.401 | 0.653, 0.683 / 0.638 | 9.99, 8.88 / 10.72 | 5.89 / 9.79 / 13.97 |

Over these nine points k_rel I_icp / cap_scale runs from 3.8 (ss, slow point) to 8.0 uA/V (ff, fast point), 2.1 times, where the previous line gave 6 times. The pump current is about 2.0 times I_icp (detector bench, cp_per_icp).

## How we got there

1. Op-amp V-I with a resistor-defined fixed part (a PMOS diode and 40 kΩ), stages fully starved with 40 nm inverters, pump from I_lin. G came out 0.136 to 0.250 at tt, 0.070 to 0.124 at ss and 0.278 to 0.383 at ff. The lock-point G moved 3.4 times from ss to ff: I_cp / C_f by 2.0 (R, C and the mid-rail vctrl, which follows vdd) and k_rel by 1.7. Ring runs with an ideal bias current showed why k_rel moved. At ss a 40 nm ring has to run at 200 uA a stage to make 4 GHz at code 0, where its period falls only as I^-0.25, against I^-0.6 at ff.
2. Inverters at 20 nm, which lifts the unstarved ring's speed at ss by about a quarter, and I0 from one always-on PMOS fin. G came out 0.132 to 0.284 at tt, 0.104 to 0.242 at ss and 0.184 to 0.278 at ff, with late and early charge gains of 0.099 and 0.155 mV/ps at tt: the V-I had not settled when the model's charge deck compared its first window (see vi-startup.md). With the V-I settling fixed and the pump sources at 12 fins, G was 0.156 to 0.230 at tt, 0.122 to 0.229 at ss and 0.143 to 0.335 at ff. The ff figures were bent by the bank's bits not adding up, which distorts the model's ring table at mid-rail (see line-bank-additivity.md). Taking dT/dv straight from the measured band periods of that run gave 0.142 to 0.276 over the three corners.
3. Bank capacitors scaled to 0.67 with switches at 1.5 times the binary fins, stage current up by 8% for the code-0 margin at ss, and the pump share set at 9/21. That is the table above. The 12-fin pump sources of step 2 keep the pump current up at the top of the window: at ss its current at 0.7 vdd went from 1.15 to 1.23 times the mid-rail value.

Two variants of the pump share were only estimated, from the ring tables and pump curves the model bench measured at step 3 before the last scaling. Taking part of I0 into the pump widens the spread to 2.8 or more, because I0 is largest at ff. Adding a resistor-defined constant of a tenth of the mid-rail pump current would narrow it from 2.26 to about 2.12; we have not built it.

## What is still open

The crossings run with the same bench give bandwidths of 7.2 to 20.8 MHz at ss and -40 C and 16.6 to 25.7 MHz at ff, 125 C and 0.665 V (`--at temp=-40`; `--at temp=125 --at vdd=0.665`). The ss-cold low end is not a measure of the loop. The pump's replica loop there takes about 6 ns from power-up to settle, so the model's first compared windows (4.4 and 6.4 ns after power-up) pump up alone, and the fit gives late and early gains of 0.066 and 0.123 mV/ps and a 17 ps offset. The ff-hot high end is 3% over the row.

The transistor loop at tt and N = 8 (`signoff sim signoff/siatick.toml loop --corner tt --at ratio=8`, schematic, 951 s wall on a shared machine) locked in 32 ns with a 2.9 ps injected-cycle error and 0.30 mW, but its decay gave loop_gain = 0.304, against about 0.16 from the model at the same band. Read cycle by cycle, the run moved vctrl by 0.095 to 0.115 mV per ps of error far from lock, as the detector bench does, but by about 0.17 mV/ps within 8 ps of lock. The cause was in the detector, not in the V-I: the counter's select retire cut the later pulse short (`doc/notes/pfd-sel-retire.md`). With that mended, the loop bench gives G = 0.159 at tt and 0.174 at ff from the decay, against 0.158 and 0.198 from the model at the N = 8 lock point. The step run at tt still decays faster than the model in its first cycles after the kick (about 0.79 a cycle against 0.84, `doc/notes/model-agreement.md`).
