"""Planted errors in a copy of model/, each of which the model's tests must catch."""

import compileall
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = ROOT / "tests" / "mutations"
TESTS = ["tests/test_model.py", "tests/test_noise.py", "tests/test_model_fit.py"]
# an ngspice run, which no planted error reaches and which would cost as much as every patch together
SKIP = ["tests/test_noise.py::test_isf_predicts_a_noisy_ring"]
COPIED = ["model", "bench", "spice"]
HEADER = "Deliberate test bug:"

# planted errors that no test catches yet, with the reason; a patch is never dropped from tests/mutations
MISSES = {}


def patches():
    return sorted(PATCHES.glob("*.patch"))


def copy_tree(folder):
    """The tree's model, benches, netlists and model tests, copied into `folder`."""
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "tests").mkdir()
    for name in TESTS + ["tests/conftest.py", "pytest.ini"]:
        shutil.copy(ROOT / name, folder / name)


def plant(patch, folder):
    """The copy's model/ restored from the tree, then `patch` applied to it.

    The bytecode that the last run in this folder wrote is removed first: Python takes a cached
    module whose source has the same size and the same whole second of change, so a patch that
    swaps a sign, planted within a second of that run, would otherwise go untested.
    """
    cache = folder / "model" / "__pycache__"
    if cache.exists():
        shutil.rmtree(cache)
    for source in (ROOT / "model").glob("*.py"):
        shutil.copy(source, folder / "model" / source.name)
    if patch is None:
        return
    done = subprocess.run(["patch", "-p1", "-s", "--no-backup-if-mismatch", "-d", str(folder),
                           "-i", str(patch)], capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"{patch.name} does not apply: {done.stdout}{done.stderr}")


def first_tests(patch):
    """The model tests, those of the patched module first, so that a catch comes early."""
    target = re.search(r"^--- a/model/(\w+)\.py", patch.read_text(), re.M)
    first = {"noise": "tests/test_noise.py", "fit": "tests/test_model_fit.py"}.get(target.group(1))
    return sorted(TESTS, key=lambda name: name != first)


def start_tests(folder, tests):
    """Fork a child that runs the model tests in `folder` and exits with pytest's code.

    The child starts from this process's imports (numpy, scipy, control, pytest), which keeps
    a run near a second; it has imported nothing from the tree, so the copy's model is the
    one its tests load.
    """
    pid = os.fork()
    if pid:
        return pid
    try:
        os.chdir(folder)
        quiet = os.open(os.devnull, os.O_WRONLY)
        os.dup2(quiet, 1)
        os.dup2(quiet, 2)
        sys.path[:0] = [str(folder), str(folder / "bench")]
        args = ["-x", "-q", "-p", "no:cacheprovider", *tests]
        for name in SKIP:
            args += ["--deselect", name]
        code = pytest.main(args)
    except BaseException:
        code = 99
    os._exit(int(code))


def run_all(workers=2):
    """{patch name or "none": pytest's exit code}; 0 passes, 1 is a failed test."""
    import control  # noqa: F401
    import numpy  # noqa: F401
    import scipy.interpolate  # noqa: F401
    import scipy.optimize  # noqa: F401
    import scipy.signal  # noqa: F401

    codes, running = {}, {}
    with tempfile.TemporaryDirectory() as top:
        free = [Path(top) / str(i) for i in range(workers)]
        for folder in free:
            copy_tree(folder)

        # the unchanged copy first, alone
        plant(None, free[0])
        _, status = os.waitpid(start_tests(free[0], TESTS), 0)
        codes["none"] = os.waitstatus_to_exitcode(status)

        queue = patches()
        while queue or running:
            if queue and free:
                patch = queue.pop(0)
                folder = free.pop()
                try:
                    plant(patch, folder)
                except RuntimeError as error:
                    codes[patch.stem] = str(error)
                    free.append(folder)
                    continue
                running[start_tests(folder, first_tests(patch))] = (patch.stem, folder)
                continue
            pid, status = os.wait()
            name, folder = running.pop(pid)
            codes[name] = os.waitstatus_to_exitcode(status)
            free.append(folder)
    return codes


def test_every_patch_says_it_is_a_deliberate_bug():
    found = patches()
    assert len(found) >= 26
    for patch in found:
        lines = patch.read_text().splitlines()
        assert lines[0].startswith(HEADER), patch.name
        assert "--- a/model/" in patch.read_text(), patch.name


def test_planting_drops_the_last_run_bytecode(tmp_path):
    copy_tree(tmp_path)
    plant(None, tmp_path)
    assert compileall.compile_dir(str(tmp_path / "model"), quiet=1)
    assert any((tmp_path / "model" / "__pycache__").glob("noise.*.pyc"))
    plant(PATCHES / "noise_detector_sign.patch", tmp_path)
    assert not (tmp_path / "model" / "__pycache__").exists()
    assert "free - ratio * slope * v" in (tmp_path / "model" / "noise.py").read_text()


def test_every_planted_error_fails_a_model_test():
    done = subprocess.run([sys.executable, __file__], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr[-3000:]
    codes = json.loads(done.stdout)
    assert codes.pop("none") == 0, "the model tests fail on an unchanged copy"
    assert set(codes) == {p.stem for p in patches()}
    assert set(MISSES) <= set(codes), "a listed miss has no patch"
    broken = {name: code for name, code in codes.items() if code not in (0, 1)}
    assert not broken, f"patches that do not apply or break the test run: {broken}"
    missed = sorted(name for name, code in codes.items() if code == 0 and name not in MISSES)
    assert not missed, f"planted errors that every model test passes: {missed}"
    listed = sorted(name for name in MISSES if codes[name] == 1)
    assert not listed, f"listed as missed but caught now, take them off MISSES: {listed}"


if __name__ == "__main__":
    print(json.dumps(run_all()))
