import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).parent.parent


@pytest.mark.parametrize("cell", ["ldo", "div8"])
def test_generated_schematic_matches_its_generator(cell, tmp_path):
    out = tmp_path / f"kostep_{cell}.sch"
    subprocess.run([sys.executable, f"{cell}.py", str(out)], cwd=ROOT / "xschem" / "gen", check=True)
    assert out.read_text() == (ROOT / "xschem" / f"kostep_{cell}.sch").read_text()


def test_core_schematics_match_their_generator(tmp_path):
    subprocess.run([sys.executable, "core.py", str(tmp_path)], cwd=ROOT / "xschem" / "gen", check=True, capture_output=True)
    for cell in ("stage", "replica", "dac", "bias"):
        assert (tmp_path / f"kostep_{cell}.sch").read_text() == (ROOT / "xschem" / f"kostep_{cell}.sch").read_text()


@pytest.mark.parametrize("cell", ["combiner", "buffer"])
def test_signal_path_schematic_matches_its_generator(cell, tmp_path):
    subprocess.run([sys.executable, f"{cell}.py", str(tmp_path)], cwd=ROOT / "xschem" / "gen", check=True)
    assert (tmp_path / f"kostep_{cell}.sch").read_text() == (ROOT / "xschem" / f"kostep_{cell}.sch").read_text()
