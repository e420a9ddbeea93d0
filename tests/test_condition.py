import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import condition  # noqa: E402


@pytest.mark.parametrize("name, text", [("vdd", "1.62"), ("vdd", "1.98"), ("temp", "-40"), ("temp", "125")])
def test_range_ends_are_accepted(name, text):
    assert condition.check(name, text) is None


@pytest.mark.parametrize("name, text", [("vdd", "1.6"), ("vdd", "abc"), ("vdd", ""), ("temp", "126"), ("temp", "hot")])
def test_bad_values_are_refused(name, text):
    assert condition.check(name, text)


@pytest.mark.parametrize("setting", ["CORNER=nokit", "VDD=1,8", "TEMP=hot"])
def test_make_sim_stops_at_once(setting):
    result = subprocess.run(["make", "-s", "sim", setting], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "signoff" not in result.stdout
    assert any(word in result.stderr for word in ("tt, ss or ff", "not a number", "outside"))
