"""model/run.py refuses a kit or corner that the locked limits do not name, and says which are known."""

import subprocess
import sys
from pathlib import Path

RUN = Path(__file__).resolve().parent.parent / "model" / "run.py"


def call(*words):
    return subprocess.run([sys.executable, str(RUN), *words], capture_output=True, text=True)


def test_wrong_kit_names_the_known_one():
    done = call("loop", "--corner", "tt", "--kit", "nokit")
    assert done.returncode != 0
    assert "nokit" in done.stderr and "ihp-sg13g2" in done.stderr


def test_wrong_corner_names_the_known_ones():
    done = call("loop", "--corner", "nocorner")
    assert done.returncode != 0
    for name in ("tt", "ss_hot", "ff_cold", "sf", "fs"):
        assert name in done.stderr


def test_without_signoff_it_fails_plainly(tmp_path):
    done = subprocess.run([sys.executable, str(RUN), "loop", "--corner", "tt"], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)})
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
