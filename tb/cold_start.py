#!/usr/bin/env python3
"""Cold start of sia_ctrl around the loop model, from reset release to lock.

Run as a script it prints band = B and lock_us = X and exits 0, or says why not and exits 1.
cocotb imports the same file as the test module.
"""
import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulate  # noqa: E402

CTRL, STATUS, COUNT = 0, 1, 3
START, RELOCK = 0x01, 0x04
LOCK, CAL_FAIL = 0x01, 0x04


@cocotb.test()
async def cold_start(dut):
    # imported here, so the script itself starts without scipy
    import model
    from closed_loop import ClosedLoop

    ratio = int(os.environ["COLD_START_RATIO"])
    limit = int(os.environ["COLD_START_LIMIT"])
    loop = ClosedLoop(dut, model.Params.load(os.environ["COLD_START_PARAMS"]), ratio)
    await loop.start()

    # set the ratio as a driver would, on the first cycle the logic runs
    await loop.clk_cycles(2)
    await loop.write(CTRL, (ratio - 6) << 3 | RELOCK | START)

    elapsed = 0
    while elapsed < limit and loop.outputs.get("lock") != 1 and loop.outputs.get("irq") != 1:
        await loop.slots(1)
        elapsed += 1
    result = {"band": loop.outputs.get("band"), "lock_us": None, "reference_cycles": elapsed,
              "status": await loop.read(STATUS), "count": await loop.read(COUNT)}
    if loop.outputs.get("lock") == 1:
        result["lock_us"] = (loop.first_change("lock", 1) - loop.released_ps) / 1e6
    Path(os.environ["COLD_START_RESULT"]).write_text(json.dumps(result))


def verdict(result, limit):
    """(lines to print, exit code) for one run's result."""
    if result is None:
        return ["the simulation ended without a result"], 1
    if result["lock_us"] is not None:
        return [f"band = {result['band']}", f"lock_us = {result['lock_us']:.4f}"], 0
    if result["status"] is not None and result["status"] & CAL_FAIL:
        return [f"cal_fail: band {result['band']}, last count {result['count']}"], 1
    return [f"no lock within {limit} reference cycles (band {result['band']}, status {result['status']})"], 1


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True, help="fitted model parameters of one corner")
    parser.add_argument("--ratio", type=int, required=True, choices=(6, 7, 8))
    parser.add_argument("--limit", type=int, default=5000, help="reference cycles from reset release (default 10 us)")
    arguments = parser.parse_args()

    params = Path(arguments.params).resolve()
    if not params.is_file():
        sys.exit(f"no parameter file {arguments.params}")
    base = Path(os.environ.get("SIGNOFF_DIR") or simulate.ROOT / "build")
    base.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"cold_start_n{arguments.ratio}_", dir=base))
    result_file = folder / "result.json"
    simulate.run("cold_start", folder, {"COLD_START_PARAMS": str(params), "COLD_START_RATIO": str(arguments.ratio),
                                        "COLD_START_LIMIT": str(arguments.limit), "COLD_START_RESULT": str(result_file)})
    outcome = simulate.outcomes(folder / "results.xml")
    result = json.loads(result_file.read_text()) if result_file.is_file() else None
    if outcome.get("cold_start", "did not run") is not None:
        result = None
    lines, code = verdict(result, arguments.limit)
    for line in lines:
        print(line)
    if code:
        print(f"log: {folder / 'sim.log'}")
    sys.exit(code)


if __name__ == "__main__":
    main()
