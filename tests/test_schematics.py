import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).parent.parent
GENERATED = ["ldo", "div8"]


@pytest.mark.parametrize("cell", GENERATED)
def test_generated_schematic_matches_its_generator(cell, tmp_path):
    out = tmp_path / f"kostep_{cell}.sch"
    subprocess.run([sys.executable, f"{cell}.py", str(out)], cwd=ROOT / "xschem" / "gen", check=True)
    assert out.read_text() == (ROOT / "xschem" / f"kostep_{cell}.sch").read_text()
