# Logic bench: wall time

The cocotb runs took 18 s to 20 s each although the simulation itself took under a second. cocotb installs pytest's assertion rewriting for every module it imports unless `COCOTB_REWRITE_ASSERTION_FILES` says otherwise, and the model package imports scipy and python-control. Rewriting those took 10 s for scipy.signal and 7 s for control inside Icarus. tb/simulate.py now names the test module alone, and a cold start runs in about 6 s.

The whole logic bench takes 28 to 34 s of wall time on a shared machine with 32 cases on the tt, ss and ff tables, each table checked against the tree's netlists by `model.params.load_current` before any case runs. The reset test takes about 1.3 s.
