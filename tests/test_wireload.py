"""The wireload table on made-up runs at the estimated and the doubled load (tests/cases/wireload)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import wireload  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wireload"
CONFIG = "tests/cases/wireload/config.toml"


@pytest.fixture
def found():
    rows = wireload.rows(CONFIG)
    estimated = wireload.read_values(CASES / "estimated")
    doubled = wireload.read_values(CASES / "doubled")
    pending = wireload.pending_keys(CASES / "pending")
    return {(line.row.name, line.corner): line
            for line in wireload.lines(rows, estimated, doubled, ("tt", "ff"), pending=pending)}


def test_rows_come_from_both_files_with_their_limits():
    rows = {row.name: row for row in wireload.rows(CONFIG)}
    assert list(rows) == ["skew", "skew_stretch", "gain", "power", "dcd"]
    assert (rows["gain"].min, rows["gain"].max) == (0.06, 0.21)
    assert rows["skew_stretch"].stretch and not rows["skew"].stretch
    assert rows["power"].corners == ("tt",)
    assert rows["gain"].limit_text() == ">= 0.06, <= 0.21"


def test_margin_is_distance_to_the_nearer_limit():
    skew = wireload.Row("skew", "mux.skew_ps", max=10.0)
    assert wireload.margin(skew, 4.0) == pytest.approx(6.0)
    assert wireload.margin(skew, 12.0) == pytest.approx(-2.0)
    gain = wireload.Row("gain", "pfd.gain", min=0.06, max=0.21)
    assert wireload.margin(gain, 0.07) == pytest.approx(0.01)
    assert wireload.margin(gain, 0.20) == pytest.approx(0.01)
    assert wireload.margin(gain, 0.05) == pytest.approx(-0.01)
    assert wireload.margin(gain, 0.25) == pytest.approx(-0.04)


def test_worst_value_is_the_least_margin_in_either_order():
    gain = wireload.Row("gain", "pfd.gain", min=0.06, max=0.21)
    assert wireload.worst(gain, [0.08, 0.20]) == 0.20
    assert wireload.worst(gain, [0.20, 0.08]) == 0.20
    assert wireload.worst(gain, [0.07, 0.15]) == 0.07
    assert wireload.worst(gain, [0.15, 0.07]) == 0.07
    assert wireload.worst(gain, []) is None


def test_a_met_row_and_its_move(found):
    line = found[("skew", "tt")]
    assert (line.estimated, line.doubled) == (4.0, 6.0)
    assert line.margins == pytest.approx((6.0, 4.0))
    assert line.move == pytest.approx(-2.0)
    assert line.status == "met" and not line.needs_listing


def test_a_margin_that_turns_negative_must_be_listed(found):
    line = found[("skew", "ff")]
    assert line.margins == pytest.approx((1.0, -2.0))
    assert line.status == "missed at twice the load"
    assert line.needs_listing


def test_a_min_and_max_row_on_both_sides(found):
    low = found[("gain", "tt")]
    assert low.margins == pytest.approx((0.01, -0.01))
    assert low.status == "missed at twice the load"
    assert low.listed == "wireload-gain" and not low.needs_listing
    high = found[("gain", "ff")]
    assert high.margins == pytest.approx((0.01, 0.02))
    assert high.move == pytest.approx(0.01)
    assert high.status == "met"


def test_a_stretch_row_is_marked_and_gates_nothing(found):
    line = found[("skew_stretch", "tt")]
    assert line.status == "stretch, missed at twice the load"
    assert not line.needs_listing
    assert "| skew_stretch (stretch) |" in wireload.table([line])


def test_a_missing_figure_is_never_a_pass(found):
    power = found[("power", "tt")]
    assert power.doubled is None and power.status == "no figure at twice the load"
    assert power.needs_listing
    assert ("power", "ff") not in found
    dcd = found[("dcd", "ff")]
    assert dcd.status == "no figure"
    # with no figure at either load, the row's own pending entry covers it
    assert dcd.listed == "siatick:spec:dcd" and not dcd.needs_listing
    # a pending row of the spec covers only a row that already misses at the estimated load
    assert found[("dcd", "tt")].listed == "" and found[("dcd", "tt")].needs_listing
    text = wireload.table([power])
    assert "| power | <= 8 | mW | tt | 0.3 | - | 7.7 | - | - | no figure at twice the load |" in text


def test_a_bench_that_is_not_built_says_so():
    rows = [row for row in wireload.rows(CONFIG) if row.name == "dcd"]
    (line, _) = wireload.lines(rows, {}, {}, ("tt", "ff"), skipped={"buffer": "no figure, the bench is not built"})
    assert line.status == "no figure, the bench is not built"
    assert line.needs_listing


def test_garbled_and_missing_values_fail(tmp_path):
    with pytest.raises(ValueError):
        wireload.read_values(CASES / "garbled")
    with pytest.raises(FileNotFoundError):
        wireload.read_values(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("name,number\nskew,4\n")
    with pytest.raises(ValueError):
        wireload.read_values(tmp_path)


def test_a_report_without_report_json_or_commit_is_refused(tmp_path):
    commit, reason = wireload.check_report(tmp_path)
    assert commit is None and "report.json" in reason
    (tmp_path / "report.json").write_text("{}")
    commit, reason = wireload.check_report(tmp_path)
    assert commit is None and "no git checkout" in reason
    commit, reason = wireload.check_report(tmp_path, stated="0" * 40)
    assert commit is None and "not in this repository" in reason


def test_the_text_below_the_generated_section_is_kept(tmp_path):
    doc = tmp_path / "doc.md"
    wireload.write_doc(doc, "# Table\n\nold\n")
    doc.write_text(doc.read_text() + "\n## Findings\n\nkept\n")
    wireload.write_doc(doc, "# Table\n\nnew\n")
    text = doc.read_text()
    assert "new" in text and "old" not in text
    assert text.endswith(wireload.END + "\n\n## Findings\n\nkept\n")


def git(*words, cwd):
    import subprocess
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *words], cwd=cwd,
                   check=True, capture_output=True)


def test_a_report_of_the_same_tree_is_taken_and_one_of_another_is_refused(tmp_path):
    ran, here = tmp_path / "ran", tmp_path / "here"
    git("clone", "-q", "--no-hardlinks", str(ROOT), str(ran), cwd=tmp_path)
    report = ran / "build" / "signoff" / "siatick"
    report.mkdir(parents=True)
    digest = wireload.sha256(ran / "spice" / "sia_ctr.sp")
    (report / "report.json").write_text('{"inputs": {"spice/sia_ctr.sp": "%s"}}' % digest)
    commit, reason = wireload.check_report(report, root=ran)
    assert reason is None and len(commit) == 40

    # a later commit that touches documents alone keeps the report
    git("clone", "-q", str(ran), str(here), cwd=tmp_path)
    (here / "doc" / "extra.md").write_text("# Extra\n")
    git("add", "doc/extra.md", cwd=here)
    git("commit", "-qm", "doc", cwd=here)
    assert wireload.check_report(report, root=here)[1] is None

    # and so does one to the table scripts, which no bench reads
    with open(here / "tools" / "wireload.py", "a") as stream:
        stream.write("# changed\n")
    git("commit", "-qam", "tools", cwd=here)
    assert wireload.check_report(report, root=here)[1] is None

    # a circuit change does not, nor does an uncommitted one
    with open(here / "spice" / "sia_ctr.sp", "a") as stream:
        stream.write("* changed\n")
    assert "changes in tracked files" in wireload.check_report(report, root=here)[1]
    git("commit", "-qam", "circuit", cwd=here)
    assert "differs from HEAD" in wireload.check_report(report, root=here)[1]

    # nor does a report whose hashed input differs from the tree
    (report / "report.json").write_text('{"inputs": {"spice/sia_ctr.sp": "%s"}}' % ("0" * 64))
    assert "sia_ctr.sp differs" in wireload.check_report(report, root=ran)[1]


def logged_run(folder, logs, values="row,where,value,unit,netlist\n"):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    for (bench, run), text in logs.items():
        (folder / "spec" / bench / run).mkdir(parents=True)
        (folder / "spec" / bench / run / "command.log").write_text(text)
    return folder


def test_rows_left_without_a_value_are_read_from_the_corners_that_ran(tmp_path):
    rows = wireload.rows(CONFIG)
    folder = logged_run(tmp_path / "run", {
        ("pfd", "tt_cwire_3e-16"): "# sweep\ngain = 0.11\nother = 3\n",
        ("pfd", "ff_cwire_3e-16"): "error: the solver stopped\n",
        ("mux", "tt_cwire_3e-16"): "gain = 0.9\nskew_ps = nan\n",
        ("loop", "ss_cwire_3e-16_ratio_8"): "power_mw = 0.42\n"})
    found = wireload.with_logs(wireload.read_values(folder), folder, rows)
    assert found[("gain", "tt")] == [0.11]
    assert ("gain", "ff") not in found
    assert found[("power", "ss")] == [0.42]
    # a figure of another bench by the same name, and a nan, give nothing
    assert ("skew", "tt") not in found


def test_values_that_signoff_gave_win_over_the_logs(tmp_path):
    rows = wireload.rows(CONFIG)
    folder = logged_run(tmp_path / "run", {("pfd", "tt_cwire_3e-16"): "gain = 0.11\n"},
                        "row,where,value,unit,netlist\ngain,tt cwire=3e-16,0.05,mV/ps,schematic\n")
    found = wireload.with_logs(wireload.read_values(folder), folder, rows)
    assert found[("gain", "tt")] == [0.05]
