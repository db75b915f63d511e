# Logic bench: wall time

The cocotb runs took 18 s to 20 s each although the simulation itself took under a second. cocotb installs pytest's assertion rewriting for every module it imports unless `COCOTB_REWRITE_ASSERTION_FILES` says otherwise, and the model package imports scipy and python-control. Rewriting those took 10 s for scipy.signal and 7 s for control inside Icarus. tb/simulate.py now names the test module alone, and a cold start runs in about 6 s.

The whole logic bench (17 cases, about 110 us of simulated time) takes about 20 s of wall time at tt on a shared machine, and the reset test about 1.5 s.
