# ============================================================================
# test_flow_report.py  flow bench report reading
# ============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "flow_bench.py"

specification = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow_bench)

LOG_FILES    = ["5_2_route.log"]
REPORT_FILES = ["5_route_drc.rpt", "6_finish.rpt", "6_corner_slack.rpt"]


def flow_tree(case, work):
    """Lay out a case's files as the flow's reports and logs folders."""
    for folder, names in (("logs", LOG_FILES), ("reports", REPORT_FILES)):
        target = work / folder / flow_bench.STAGE_DIR
        target.mkdir(parents=True, exist_ok=True)
        for name in names:
            shutil.copy(CASES / case / name, target / name)
    return work


def case_path(work, name):
    folder = "logs" if name in LOG_FILES else "reports"
    return work / folder / flow_bench.STAGE_DIR / name


def drop_lines(path, text):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if text not in line]
    assert len(kept) < len(lines), f"no line of {path.name} holds {text!r}"
    path.write_text("".join(kept))


# ============================================================================
# Known reports
# ============================================================================

def test_clean_run(tmp_path):
    figures, violations = flow_bench.flow_figures(flow_tree("flow_clean", tmp_path))

    assert figures == {
        "violations":          0,
        "setup_slack_slow_ns": pytest.approx(4.8933),
        "hold_slack_slow_ns":  pytest.approx(4.2260),
        "setup_slack_fast_ns": pytest.approx(5.5643),
        "hold_slack_fast_ns":  pytest.approx(4.0925),
    }
    assert set(violations.values()) == {0}


def test_violated_run(tmp_path):
    figures, violations = flow_bench.flow_figures(flow_tree("flow_violated", tmp_path))

    # The last router and antenna counts stand, not the earlier iterations'.
    assert violations == {"drc": 3, "antenna": 1, "slew": 2, "fanout": 0,
                          "cap": 0, "setup": 0, "hold": 1}
    assert figures["violations"] == 7

    # The worse path comes second at slow setup and first at fast hold.
    assert figures["setup_slack_slow_ns"] == pytest.approx(3.21)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.037)
    assert figures["hold_slack_slow_ns"] == pytest.approx(4.2260)
    assert figures["setup_slack_fast_ns"] == pytest.approx(5.5643)


# ============================================================================
# Missing and garbled reports
# ============================================================================

@pytest.mark.parametrize("name, text", [
    ("5_2_route.log",      "[INFO DRT-0199]"),
    ("5_2_route.log",      "[INFO ANT-0002]"),
    ("6_finish.rpt",       "max slew violation count"),
    ("6_finish.rpt",       "max fanout violation count"),
    ("6_finish.rpt",       "max cap violation count"),
    ("6_finish.rpt",       "setup violation count"),
    ("6_finish.rpt",       "hold violation count"),
    ("6_corner_slack.rpt", "corner fast hold"),
    ("6_corner_slack.rpt", "4.2260   slack (MET)"),
    ("6_corner_slack.rpt", "Corner: slow"),
])
def test_missing_line_is_refused(tmp_path, name, text):
    work = flow_tree("flow_clean", tmp_path)
    drop_lines(case_path(work, name), text)

    with pytest.raises(flow_bench.ReportError):
        flow_bench.flow_figures(work)


@pytest.mark.parametrize("name", LOG_FILES + REPORT_FILES)
def test_missing_report_is_refused(tmp_path, name):
    work = flow_tree("flow_clean", tmp_path)
    case_path(work, name).unlink()

    with pytest.raises(flow_bench.ReportError):
        flow_bench.flow_figures(work)


def test_uncounted_drc_report_is_refused(tmp_path):
    work = flow_tree("flow_clean", tmp_path)
    shutil.copy(CASES / "flow_violated" / "5_route_drc.rpt", case_path(work, "5_route_drc.rpt"))

    with pytest.raises(flow_bench.ReportError):
        flow_bench.flow_figures(work)


def test_wrong_corner_is_refused(tmp_path):
    work = flow_tree("flow_clean", tmp_path)
    path = case_path(work, "6_corner_slack.rpt")
    path.write_text(path.read_text().replace("Corner: fast", "Corner: slow"))

    with pytest.raises(flow_bench.ReportError):
        flow_bench.flow_figures(work)


def test_slack_against_its_verdict_is_refused(tmp_path):
    work = flow_tree("flow_clean", tmp_path)
    path = case_path(work, "6_corner_slack.rpt")
    path.write_text(path.read_text().replace("5.5643   slack (MET)", "5.5643   slack (VIOLATED)"))

    with pytest.raises(flow_bench.ReportError):
        flow_bench.flow_figures(work)
