# ------------------------------------------------------------------------------
# test_generated.py  committed generated files match their generators
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("script, committed", [
    ("scripts/gen_top.py", "spice/kerbstep.spice"),
    ("scripts/liberty_timing.py", "spice/liberty_timing.spice"),
])
def test_generated_file_is_current(tmp_path, script, committed):
    out = tmp_path / Path(committed).name
    args = [sys.executable, str(ROOT / script)]
    args += ["--out", str(out)] if "liberty" in script else [str(out)]
    subprocess.run(args, check=True, cwd=ROOT)
    assert out.read_text() == (ROOT / committed).read_text()


def test_ramp_array_is_current():
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_ramp_array.py"), "--check"], check=True, cwd=ROOT)
