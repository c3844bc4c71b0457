"""Tests of benches/seqgen.sh on the sequence generator and on broken copies of it."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FILES = ["rtl/seqgen.sv", "benches/seqgen.sh", "benches/seqgen_tb.sv"]
FAULT = "tests/faults/seqgen_delay_at_once.patch"


def copy_project(tmp_path, files=FILES):
    project = tmp_path / "project"
    for name in files:
        (project / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, project / name)
    return project


def run_bench(project, tmp_path):
    return subprocess.run(["bash", str(project / "benches/seqgen.sh")], cwd=project,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work")),
                          capture_output=True, text=True, timeout=300)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = re.fullmatch(r"failures = (\d+)\nunknown_outputs = (\d+)\n", result.stdout)
    assert found, result.stdout
    return int(found[1]), int(found[2])


def test_design_passes(tmp_path):
    result = run_bench(ROOT, tmp_path)
    assert figures(result) == (0, 0)
    assert (tmp_path / "work/seqgen.log").is_file()


def test_delay_taken_at_once_fails(tmp_path):
    project = copy_project(tmp_path, FILES + [FAULT])
    with open(project / FAULT) as patch:
        subprocess.run(["patch", "-p1"], cwd=project, stdin=patch, check=True, capture_output=True)
    failures, unknown = figures(run_bench(project, tmp_path))
    assert failures > 0
    assert unknown == 0


def test_output_without_reset_is_unknown(tmp_path):
    project = copy_project(tmp_path)
    rtl = project / "rtl/seqgen.sv"
    text = rtl.read_text()
    assert text.count("level[u] <= QUADRATURE;") == 1
    rtl.write_text(text.replace("level[u] <= QUADRATURE;", ""))
    failures, unknown = figures(run_bench(project, tmp_path))
    assert unknown > 0
    assert failures > 0


def test_missing_rtl_fails(tmp_path):
    project = copy_project(tmp_path)
    (project / "rtl/seqgen.sv").unlink()
    result = run_bench(project, tmp_path)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def stub_bench(tmp_path, body):
    project = copy_project(tmp_path)
    (project / "benches/seqgen_tb.sv").write_text(f"module seqgen_tb;\ninitial begin\n{body}\nend\nendmodule\n")
    return run_bench(project, tmp_path)


def test_figures_are_passed_on(tmp_path):
    result = stub_bench(tmp_path, '$display("unknown_outputs = 0");\n$display("failures = 37");')
    assert figures(result) == (37, 0)


@pytest.mark.parametrize("body", [
    '$display("failures = 0");',
    '$display("failures = 0");\n$display("failures = 0");\n$display("unknown_outputs = 0");',
    '$display("failures = 0.5");\n$display("unknown_outputs = 0");',
    '$display("failures = -1");\n$display("unknown_outputs = 0");',
    '$display("failures = 0");\n$display("unknown_outputs = none");',
    '$display("failures = 0");\n$display("unknown_outputs = 0");\n$fatal(1, "stopped");',
])
def test_garbled_or_failed_simulation_fails(tmp_path, body):
    result = stub_bench(tmp_path, body)
    assert result.returncode != 0
