import os
import subprocess
from pathlib import Path

import pytest

from flow import seqgen_report
from flow.seqgen_report import ReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "seqgen_flow"


def case(name):
    return (CASES / name).read_text()


def run_main(capsys, drc, final):
    code = seqgen_report.main(["--drc", str(CASES / drc), "--final", str(CASES / final)])
    return code, capsys.readouterr().out


# drc report

def test_drc_counts_each_violation():
    assert seqgen_report.count_drc(case("drc_two.rpt")) == 2


def test_empty_drc_report_is_clean():
    assert seqgen_report.count_drc(case("drc_clean.rpt")) == 0


def test_unreadable_drc_report_fails():
    with pytest.raises(ReportError):
        seqgen_report.count_drc(case("drc_garbled.rpt"))


# known answer

def test_known_answer(capsys):
    code, out = run_main(capsys, "drc_two.rpt", "final_slow_setup.rpt")
    assert code == 0
    assert out.splitlines() == [
        "route_violations = 4",
        "setup_slack_ns = -0.5120",
        "hold_slack_ns = 0.0412",
    ]


# worst corner in both orders

def test_worst_setup_at_slow_and_hold_at_fast():
    result = seqgen_report.figures("", case("final_slow_setup.rpt"))
    assert (result["setup_slack_ns"], result["setup_corner"]) == (-0.512, "slow")
    assert (result["hold_slack_ns"], result["hold_corner"]) == (0.0412, "fast")


def test_worst_setup_at_fast_and_hold_at_slow():
    result = seqgen_report.figures("", case("final_fast_setup.rpt"))
    assert (result["setup_slack_ns"], result["setup_corner"]) == (0.3406, "fast")
    assert (result["hold_slack_ns"], result["hold_corner"]) == (0.0207, "slow")
    assert result["route_violations"] == 0


# missing or garbled input

@pytest.mark.parametrize("name", [
    "final_missing_hold.rpt",
    "final_garbled.rpt",
    "final_unconstrained.rpt",
    "final_no_antenna.rpt",
])
def test_incomplete_summary_fails(capsys, name):
    code, out = run_main(capsys, "drc_clean.rpt", name)
    assert code != 0
    assert out == ""


@pytest.mark.parametrize("drc, final", [
    ("drc_clean.rpt", "final_absent.rpt"),
    ("drc_absent.rpt", "final_fast_setup.rpt"),
])
def test_missing_report_fails(capsys, drc, final):
    code, out = run_main(capsys, drc, final)
    assert code != 0
    assert out == ""


def test_repeated_corner_fails():
    with pytest.raises(ReportError):
        seqgen_report.parse_final(case("final_fast_setup.rpt") + "setup slow 0.9000\n")


# flow script

def run_script(tmp_path, flow_home):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("FLOW_HOME", None)
    if flow_home is not None:
        environment["FLOW_HOME"] = str(flow_home)
    return subprocess.run(["bash", "flow/seqgen.sh"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_script_fails_without_flow(tmp_path):
    result = run_script(tmp_path, None)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_when_make_fails(tmp_path):
    empty = tmp_path / "noflow"
    empty.mkdir()
    result = run_script(tmp_path, empty)
    assert result.returncode != 0
    assert result.stdout == ""
