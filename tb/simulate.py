"""Build sia_ctrl in Icarus and run a cocotb test module against it."""
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sia_ctrl.sv"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.params import load_current  # noqa: E402


CORNERS = ("tt", "ss", "ff")


def params_files(root=ROOT):
    """The fitted model tables of the three corners, each refused if it is stale or missing."""
    tables = {}
    for corner in CORNERS:
        path = Path(root) / "model" / f"params_{corner}.toml"
        params = load_current(path, root)
        if params.corner != corner:
            raise ValueError(f"{path} holds corner {params.corner!r}")
        tables[corner] = path
    return tables


def run(test_module, folder, environment):
    """Run the module's tests once; the simulator's output goes to folder/sim.log.

    Returns the results file. The runner hands the simulator our own sys.path, so the model
    package and the bench modules are importable there. cocotb rewrites the assertions of every
    module it imports unless told otherwise, which takes 17 s for scipy alone, so we name ours.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (str(ROOT), str(ROOT / "tb")):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="sia_ctrl", build_dir=folder / "sim", timescale=("1ps", "1ps"),
                 always=True, log_file=folder / "build.log")
    return runner.test(test_module=test_module, hdl_toplevel="sia_ctrl", build_dir=folder / "sim",
                       test_dir=ROOT / "tb", seed=1,
                       extra_env={"COCOTB_REWRITE_ASSERTION_FILES": f"{test_module}.py", **environment},
                       results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")


def outcomes(results):
    """{test name: None if it passed, else its failure message} from a cocotb results file."""
    try:
        tree = ElementTree.parse(results)
    except (OSError, ElementTree.ParseError) as error:
        raise ValueError(f"unreadable results {results}: {error}") from None
    found = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ValueError(f"a test case without a name in {results}")
        failed = case.find("failure")
        if failed is None:
            failed = case.find("error")
        skipped = case.find("skipped")
        if skipped is not None:
            found[name] = "skipped"
        else:
            found[name] = None if failed is None else (failed.get("message") or "failed")
    return found
