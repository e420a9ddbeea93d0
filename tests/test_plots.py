import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
sys.path.insert(0, os.path.dirname(__file__))
import plots  # noqa: E402
from tables import write  # noqa: E402

LARGEST_PNG = 100e3


def sweep(start, stop, points=40):
    count = int(round(math.log10(stop / start) * points))
    return [start * 10 ** (k / points) for k in range(count + 1)]


def run_folder(path, extracted=True):
    """A run folder of signoff sim, with the deck's conditions and its cells."""
    os.makedirs(path)
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write("* run at ff, 1.98 V, 125 C, res low, cap low\n.end\n")
    with open(os.path.join(path, "cells.spice"), "w") as handle:
        handle.write("* The cells of bench noise\n" + "* saptca_ota, extracted by Magic\n" * extracted)
    return path


@pytest.fixture
def folder(tmp_path):
    return run_folder(os.path.join(str(tmp_path), "saptca.sim.noise", "spec", "noise", "ff_hot_temp_125"))


def caption(png):
    with open(os.path.splitext(png)[0] + ".txt") as handle:
        return " ".join(handle.read().split())


def test_noise_plot_of_a_flat_spectrum(folder, tmp_path):
    write(os.path.join(folder, "noise.dat"), ["frequency", "onoise_spectrum", "inoise_spectrum"],
          [[f, 1e-8, 1e-9] for f in sweep(100, 100e6)])
    png = os.path.join(str(tmp_path), "noise.png")
    assert plots.main(["noise", folder, png]) == 0
    assert 0 < os.path.getsize(png) < LARGEST_PNG
    text = caption(png)
    assert f"{1e6 * math.sqrt(1e-16 * (100e6 - 100)):.1f} uV rms" in text
    assert "ff, 1.98 V, 125 C" in text and "saptca_ota extracted" in text
    assert "signoff sim signoff/saptca.toml noise --corner ff_hot" in text


def test_noise_plot_without_its_run_fails(tmp_path, capsys):
    empty = run_folder(os.path.join(str(tmp_path), "run"))
    assert plots.main(["noise", empty, os.path.join(str(tmp_path), "noise.png")]) == 1
    assert "noise.dat" in capsys.readouterr().err


def test_noise_plot_of_an_unnamed_run_fails(tmp_path):
    folder = str(tmp_path)
    write(os.path.join(folder, "noise.dat"), ["frequency", "onoise_spectrum", "inoise_spectrum"],
          [[f, 1e-8, 1e-9] for f in sweep(100, 100e6)])
    assert plots.main(["noise", folder, os.path.join(folder, "noise.png")]) == 1


def test_loop_plot_of_a_two_pole_loop(folder, tmp_path):
    rows = []
    for f in sweep(1e3, 2e9):
        gain = 400 / ((1 + 1j * f / 30e3) * (1 + 1j * f / 60e6))
        # driver and load impedances in ratio 0.05
        g = gain * 1.05
        tv, ti = g + 0.05, (1 + g) / 0.05
        rows.append([f, tv.real, tv.imag, ti.real, ti.imag])
    write(os.path.join(folder, "loop_dm.dat"), ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"], rows)
    png = os.path.join(str(tmp_path), "loop.png")
    assert plots.main(["loop", folder, png]) == 0
    assert 0 < os.path.getsize(png) < LARGEST_PNG
    low, high = 1e3, 2e9
    for _ in range(100):
        ugf = math.sqrt(low * high)
        low, high = (ugf, high) if abs(400 / ((1 + 1j * ugf / 30e3) * (1 + 1j * ugf / 60e6))) > 1 else (low, ugf)
    margin = 180 - math.degrees(math.atan(ugf / 30e3) + math.atan(ugf / 60e6))
    text = caption(png)
    assert f"unity at {ugf / 1e6:.2f} MHz" in text
    assert f"{margin:.1f} deg" in text


def test_loop_plot_of_a_garbled_run_fails(folder, tmp_path):
    write(os.path.join(folder, "loop_dm.dat"), ["frequency", "tv_re", "tv_im"], [[1e3, 1, 0], [1e4, 1, 0]])
    assert plots.main(["loop", folder, os.path.join(str(tmp_path), "loop.png")]) == 1


SWEEP = """\
# made by make tempsweep at tt, 1.8 V, test input
temp_c,model_error_pct,status
-40,0.31,ok
27,0.22,ok
125,0.41,ok
"""

VALUES = """\
row,where,value,unit,netlist
transfer_error,tt,0.2344,%,schematic
transfer_error,ff_hot,0.4691,%,schematic
icm_shift,tt,0.04,mV,schematic
"""


def temperature_inputs(folder, sweep=SWEEP, values=VALUES):
    paths = os.path.join(folder, "tempsweep.csv"), os.path.join(folder, "values.csv")
    for path, text in zip(paths, (sweep, values)):
        with open(path, "w") as handle:
            handle.write(text)
    return paths


def test_temperature_plot_of_a_stand_in_sweep(tmp_path):
    sweep, values = temperature_inputs(str(tmp_path))
    png = os.path.join(str(tmp_path), "temperature.png")
    assert plots.main(["temperature", sweep, values, png]) == 0
    assert 0 < os.path.getsize(png) < LARGEST_PNG
    text = caption(png)
    assert "made by make tempsweep at tt, 1.8 V, test input" in text
    assert "values.csv: tt 0.23 %, ff_hot 0.47 %" in text


@pytest.mark.parametrize("sweep, values", [
    (SWEEP.replace("# made by make tempsweep", "# typed by hand"), VALUES),
    (SWEEP.replace("model_error_pct", "error"), VALUES),
    (SWEEP.replace("27,0.22,ok", "27,0.22"), VALUES),
    (SWEEP.replace("27,0.22,ok", "27,abc,ok"), VALUES),
    (SWEEP.replace("27,0.22,ok", "27,nan,ok"), VALUES),
    (SWEEP.replace("27,0.22,ok", "27,,no convergence"), VALUES),
    (SWEEP, VALUES.replace("transfer_error", "transfer_err")),
    (SWEEP, VALUES.replace("ff_hot", "ff_cold")),
    (SWEEP, VALUES.replace("0.4691", "high")),
    (SWEEP, "row;where;value\n"),
])
def test_temperature_plot_of_a_garbled_input_fails(tmp_path, sweep, values, capsys):
    paths = temperature_inputs(str(tmp_path), sweep, values)
    assert plots.main(["temperature", *paths, os.path.join(str(tmp_path), "temperature.png")]) == 1
    assert "plots.py" in capsys.readouterr().err


def test_temperature_plot_without_the_sweep_fails(tmp_path):
    _, values = temperature_inputs(str(tmp_path))
    missing = os.path.join(str(tmp_path), "none.csv")
    assert plots.main(["temperature", missing, values, os.path.join(str(tmp_path), "temperature.png")]) == 1


def test_plot_usage():
    assert plots.main(["noise"]) == 2
    assert plots.main(["spectrum", "a", "b"]) == 2
