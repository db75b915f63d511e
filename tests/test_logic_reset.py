"""The Icarus reset test of the control logic, on the design and on a copy with a reset left out."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sia_ctrl.sv"
BENCH = ROOT / "tb" / "sia_ctrl_reset_tb.sv"


def unknown_outputs(rtl, folder):
    """The test's printed figure, or None when it did not print one."""
    binary = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(rtl), str(BENCH)], check=True,
                   capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    found = re.findall(r"^unknown_outputs = (\d+)$", done.stdout, re.M)
    return int(found[-1]) if found else None


def test_design_has_every_output_known(tmp_path):
    assert unknown_outputs(RTL, tmp_path) == 0


def test_a_band_register_without_reset_is_seen(tmp_path):
    text = RTL.read_text()
    assert text.count("      band_q <= '0;\n") == 1
    broken = tmp_path / "sia_ctrl.sv"
    broken.write_text(text.replace("      band_q <= '0;\n", ""))
    assert unknown_outputs(broken, tmp_path) >= 1


def test_a_missing_design_fails(tmp_path):
    try:
        unknown_outputs(tmp_path / "absent.sv", tmp_path)
    except subprocess.CalledProcessError:
        return
    raise AssertionError("a missing design compiled")
