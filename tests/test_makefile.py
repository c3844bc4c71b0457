import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def make(*arguments, **variables):
    command = ["make", "-C", str(ROOT), *arguments] + [f"{name}={value}" for name, value in variables.items()]
    return subprocess.run(command, capture_output=True, text=True)


def kit_files(pdk_root):
    listing = make("-s", "--eval", "print-kit: ; @echo $(KIT_FILES)", "print-kit", PDK_ROOT=pdk_root)
    files = [Path(name) for name in listing.stdout.split()]
    assert files and all(str(path).startswith(str(pdk_root)) for path in files), listing.stdout
    return files


def test_beam_builds_what_it_simulates():
    plan = make("-n", "-B", "beam").stdout.splitlines()
    simulate = next(index for index, line in enumerate(plan) if line.startswith("signoff sim") and " beam " in line)
    for step in ("xschem ", "magic ", "signoff extract ", "openvaf "):
        assert any(step in line for line in plan[:simulate]), f"no {step.strip()} before the beam run"


def test_empty_kit_folder_names_the_missing_file(tmp_path):
    result = make("kit", PDK_ROOT=tmp_path)
    assert result.returncode != 0
    assert f"kit file missing: {tmp_path}/ihp-sg13g2/libs.tech/xschem/xschemrc" in result.stderr


@pytest.mark.parametrize("missing", [0, -1])
def test_one_missing_kit_file_is_named(tmp_path, missing):
    files = kit_files(tmp_path)
    for path in files:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    files[missing].unlink()
    result = make("kit", PDK_ROOT=tmp_path)
    assert result.returncode != 0
    assert f"kit file missing: {files[missing]}" in result.stderr


def test_complete_kit_passes(tmp_path):
    for path in kit_files(tmp_path):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    assert make("kit", PDK_ROOT=tmp_path).returncode == 0
