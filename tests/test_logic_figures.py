import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sequencer = load("sequencer_bench", "benches/sequencer.py")
figures = load("flow_figures", "flow/figures.py")
cell_models = load("cell_models", "flow/cell_models.py")


def finish_report(setup, hold):
    def paths(slacks, corner):
        return "".join(f"Corner: {corner}\n  1.00 data arrival time\n{s}\n\n" for s in slacks)
    return (
        "==========================================================================\n"
        "finish report_checks -path_delay min\n"
        "--------------------------------------------------------------------------\n"
        + paths(hold, "fast")
        + "==========================================================================\n"
        "finish report_checks -path_delay max\n"
        "--------------------------------------------------------------------------\n"
        + paths(setup, "slow")
        + "==========================================================================\n"
        "finish report_checks -unconstrained\n"
        "--------------------------------------------------------------------------\n"
        "                                -9.00   slack (VIOLATED)\n"
    )


def test_count_known_answer():
    assert sequencer.count("FAIL cold: pre_up is 0\nfailures = 12\n", "failures") == 12


@pytest.mark.parametrize("text", [
    "",
    "failures = \n",
    "failures = 2x\n",
    "failures = -1\n",
    "failures = 1\nfailures = 0\n",
    "unknown_outputs = 0\n",
])
def test_count_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        sequencer.count(text, "failures")


def test_route_violations_last_iteration():
    log = ("[INFO DRT-0199]   Number of violations = 66.\n"
           "[INFO DRT-0199]   Number of violations = 3.\n")
    assert figures.route_violations(log) == 3


def test_route_violations_missing_fails():
    with pytest.raises(ValueError):
        figures.route_violations("Completing 100% with 0 violations.\n")


@pytest.mark.parametrize("hold", [["0.17   slack (MET)", "38.00   slack (MET)"],
                                  ["38.00   slack (MET)", "0.17   slack (MET)"]])
def test_worst_hold_in_either_order(hold):
    report = finish_report(["150.95   slack (MET)"], hold)
    lines = figures.section(report, "finish report_checks -path_delay min")
    assert figures.worst_slack(lines) == pytest.approx(0.17)


def test_setup_section_not_hold_or_unconstrained():
    report = finish_report(["150.95   slack (MET)", "-0.40   slack (VIOLATED)"], ["0.17   slack (MET)"])
    assert figures.worst_slack(figures.section(report, "finish report_checks -path_delay max")) == -0.40


@pytest.mark.parametrize("line", ["0.40   slack (VIOLATED)", "-0.40   slack (MET)", "abc   slack (MET)"])
def test_slack_sign_or_value_garbled_fails(line):
    report = finish_report([line], ["0.17   slack (MET)"])
    with pytest.raises(ValueError):
        figures.worst_slack(figures.section(report, "finish report_checks -path_delay max"))


def test_missing_section_or_slack_fails():
    with pytest.raises(ValueError):
        figures.section("finish report_tns\n", "finish report_checks -path_delay max")
    report = finish_report([], ["0.17   slack (MET)"])
    with pytest.raises(ValueError):
        figures.worst_slack(figures.section(report, "finish report_checks -path_delay max"))


def test_corners_loaded():
    log = ("read_liberty -corner slow /lib/slow.lib\n"
           "read_liberty -corner fast /lib/fast.lib\n")
    assert figures.corners(log) == {"slow", "fast"}
    assert figures.corners("read_liberty /lib/typ.lib\n") == set()


def test_cell_models_stripped():
    text = ("module c (Q, D);\n\twire delayed_D, delayed_CLK;\n\tbuf (Q, delayed_D);\n"
            "\tspecify\n\t\t(D => Q) = (0.0,0.0);\n\tendspecify\nendmodule\n")
    stripped = cell_models.strip(text)
    assert "buf (Q, D);" in stripped
    assert "specify" not in stripped and "delayed" not in stripped


def test_cell_models_without_specify_fails():
    with pytest.raises(ValueError):
        cell_models.strip("module c (Q, D);\n\tbuf (Q, D);\nendmodule\n")
