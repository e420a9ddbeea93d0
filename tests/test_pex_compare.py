import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pex_compare  # noqa: E402


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_known_difference_in_both_orders():
    assert pex_compare.compare(-0.20, -0.23) == pytest.approx((-0.03, True))
    difference, agrees = pex_compare.compare(-0.23, -0.20)
    assert difference == pytest.approx(0.03) and agrees


def test_difference_beyond_agreement_fails_either_sign():
    assert pex_compare.compare(-0.20, -0.30)[1] is False
    assert pex_compare.compare(-0.30, -0.20)[1] is False


def test_main_exit_codes(tmp_path, capsys):
    leaves = write(tmp_path, "leaves", "error_signed_pct=-0.2025\n")
    close = write(tmp_path, "close", "error_signed_pct=-0.2300\n")
    far = write(tmp_path, "far", "error_signed_pct=-0.1000\n")
    assert pex_compare.main(["pex_compare.py", "tt", leaves, close]) == 0
    assert "-0.0275 points" in capsys.readouterr().out
    assert pex_compare.main(["pex_compare.py", "tt", leaves, far]) == 1


def test_missing_garbled_or_doubled_input_fails(tmp_path):
    good = write(tmp_path, "good", "error_signed_pct=-0.2\n")
    with pytest.raises(pex_compare.CompareError):
        pex_compare.signed_error(str(tmp_path / "absent"))
    with pytest.raises(pex_compare.CompareError):
        pex_compare.signed_error(write(tmp_path, "garbled", "error_signed_pct=abc\n"))
    with pytest.raises(pex_compare.CompareError):
        pex_compare.signed_error(write(tmp_path, "empty", ""))
    with pytest.raises(pex_compare.CompareError):
        pex_compare.signed_error(write(tmp_path, "twice", "error_signed_pct=-0.2\nerror_signed_pct=-0.3\n"))
    assert pex_compare.main(["pex_compare.py", "tt", good, str(tmp_path / "absent")]) == 1
