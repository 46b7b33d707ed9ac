import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def other_kit(tmp_path):
    # PDK_ROOT holds only another kit, so ihp-sg13g2 is missing
    root = tmp_path / "pdk"
    (root / "nokit").mkdir(parents=True)
    return root


def test_make_takes_pdk_root_from_environment(other_kit):
    environment = dict(os.environ, PDK_ROOT=str(other_kit))
    result = subprocess.run(["make", "--no-print-directory", "library", f"PYTHON={sys.executable}"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert f"error: no ihp-sg13g2 kit at {other_kit / 'ihp-sg13g2'}" in result.stderr


def test_missing_kit_writes_nothing(other_kit, tmp_path):
    out = tmp_path / "build"
    environment = dict(os.environ, PDK_ROOT=str(other_kit))
    result = subprocess.run([sys.executable, "-m", "wilt.build", "--out", str(out)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1, result.stderr
    assert result.stderr.startswith(f"error: no ihp-sg13g2 kit at {other_kit / 'ihp-sg13g2'}")
    assert not out.exists()
