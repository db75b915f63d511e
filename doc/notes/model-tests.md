# Model tests and planted errors

The model's tests (`tests/test_model.py`, `tests/test_noise.py`, `tests/test_model_fit.py`) work each answer out by hand from small rings whose figures are round numbers. To see whether they would notice a wrong model, `tests/test_model_mutations.py` plants one error at a time in a copy of `model/` and runs those tests on the copy. Every patch under `tests/mutations/` changes one term of the model by a factor of 2 or a swapped sign, and its first line says that it is a deliberate test bug. The test fails when a patch no longer applies, when the unchanged copy fails, or when a patch passes every model test without being listed as a known miss in the test file.

## What the tests missed

On the tests as they stood, 18 of the 78 patches passed. They fall into three groups.

| Group | Patches that passed | Cause |
|---|---|---|
| Band scale | its slope in dT/dv dropped, doubled or with its sign swapped | every test ring had a band scale that did not move with vctrl |
| Offset | e_off with its sign swapped or doubled in the slot's error, in the detector's error and in the far flag, and the pump's side taken from the detector's error | no stepped case had an offset |
| Noise | the injected edge's sign in the output edges and in the loop, and a factor of 2 in the white variance, the flicker gain, colored noise, white samples, the band integral and the phase noise | no test injected an edge error, and the rest were compared with `pytest.approx`, whose default absolute tolerance of 1e-12 passes any value in seconds or below |

The bias-off ring (the ring kept its speed with the V-I off) also passed, because no test ran a slot with the bias off.

Swapping the pump's sides inside `pump_gain` was already caught, by the loop-gain test. The design review (Review of the loop at three corners, F28) found the swapped sides passing in a form that is not recorded there, so the nearest forms, the side taken from the detector's error and the unequal sides of the tilted ring below, are covered here.

## The tests that catch them

A second ring, `tilted_ring`, has a band scale of 1.35 - v, so band 16 runs at 306.6 ps - 116 ps/V v where band 0 has -100 ps/V. Its pump moves vctrl 0.6 mV for each ps late and 0.4 mV for each ps early, and nets no charge at -4 ps. The tests on it work out by hand:

- dT/dv of bands 0, 16 and 48 (-100, -116 and -148 ps/V)
- G on each side and their mean at N = 6 and 8 (0.5568 late and 0.3712 early at N = 8)
- the lock point with the offset and with its sign reversed (57.1/116 V and 56.1/116 V)
- three single slots, one of them with the detector's error early (-1.92 ps) while the pump nets a late 2.08 ps
- the far flag on the error without the offset, a loop settling at an error of -4 ps, and a phase step whose first window is early and whose later windows are late, so the excursion is -8 mV times 0.4432 to the k

In the noise loop a single injected edge error of 1 ps moves its own cycle's edges by 1 ps and the next cycle's edge n by -n G / N ps. Values in seconds, s^2 and s^2/Hz are now compared with `abs=0`.

With these, all 78 patches fail at least one test and the list of known misses is empty. The mutation test takes about 50 s on two processes (`python3 -m pytest -q tests/test_model_mutations.py`, 47 to 59 s on this machine beside other jobs). It leaves out the level-1 ring test in `tests/test_noise.py`, an ngspice run that none of the patches reach.

The patches carry three lines of context, so an edit near a planted line makes the patch fail to apply and the test fail. Such a patch is made again from the new line, never dropped.
