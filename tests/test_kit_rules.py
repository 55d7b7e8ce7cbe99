import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).parent.parent
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layouts")
    subprocess.run([PYTHON, str(ROOT / "tests/cases/make_layouts.py"), str(folder)], check=True)
    return folder


def check(path):
    return subprocess.run([PYTHON, str(ROOT / "tools/kit_rules.py"), str(path)], capture_output=True, text=True)


def test_clean_layout_passes(cases):
    result = check(cases / "clean.gds")
    assert result.returncode == 0, result.stdout
    assert "fail" not in result.stdout


@pytest.mark.parametrize("name, rule", [
    ("untied", "LU.b fail"),
    ("metal1_wide", "Metal1 space 0.22 um beside width above 0.3 um, run above 1 um: fail"),
    ("metal3_wide", "Metal3 space 0.24 um beside width above 0.39 um, run above 1 um: fail"),
    ("metal2_very_wide", "Metal2 space 0.6 um beside width above 10 um, run above 10 um: fail"),
    ("topmetal2_wide", "TopMetal2 space 5 um beside width above 5 um, run above 50 um: fail"),
])
def test_each_rule_fails_on_its_own_case(cases, name, rule):
    result = check(cases / f"{name}.gds")
    assert result.returncode == 1
    assert rule in result.stdout
    assert result.stdout.count("fail") == 1


def test_unreadable_file_is_an_error(cases):
    result = check(cases / "garbled.gds")
    assert result.returncode == 2
    assert "kit_rules:" in result.stdout
    assert check(cases / "missing.gds").returncode == 2
