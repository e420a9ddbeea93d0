#!/usr/bin/env python3
"""Usage:
  plots.py noise FOLDER OUT.png              noise.dat of a noise run
  plots.py loop FOLDER OUT.png               loop_dm.dat of a loop run
  plots.py temperature CSV VALUES OUT.png    doc/tempsweep.csv, and a run's spec/values.csv

FOLDER is one run's folder of signoff, such as build/signoff/saptca.sim.noise/spec/noise/ff_hot_temp_125.
Each plot gets a caption beside it (OUT.txt) naming the run that made it.
"""

import csv
import math
import os
import re
import sys
import textwrap
import tomllib

import measure
from measure import MeasureError

LIMITS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "signoff", "saptca.limits.toml")
SIZE = (6.4, 4.0)
DPI = 100


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def run_source(folder):
    """The run's conditions and the cells that it simulated from layout, from the run's own files."""
    deck = os.path.join(folder, "run.sp")
    netlist = os.path.join(folder, "cells.spice")
    for path in (deck, netlist):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file, so the run cannot be named")
    with open(deck) as handle:
        first = handle.readline().strip()
    if not first.startswith("* run at "):
        raise MeasureError(f"{deck}: the first line names no conditions")
    with open(netlist) as handle:
        extracted = re.findall(r"(?m)^\* (\w+), extracted", handle.read())
    cells = f"{' and '.join(extracted)} extracted, the rest schematic" if extracted else "schematic"
    source = f"{first[len('* run at '):]}; {cells}"

    # a folder of signoff sim names its command
    parts = os.path.normpath(os.path.abspath(folder)).split(os.sep)
    if len(parts) > 4 and parts[-3] == "spec" and parts[-4].endswith(f".sim.{parts[-2]}"):
        with open(LIMITS, "rb") as handle:
            names = [corner["name"] for corner in tomllib.load(handle)["corner"]]
        corner = next((name for name in names if parts[-1] == name or parts[-1].startswith(name + "_")), None)
        if corner:
            configuration = parts[-4][:-len(f".sim.{parts[-2]}")]
            source += f", made by signoff sim signoff/{configuration}.toml {parts[-2]} --corner {corner}"
    return source


def save(figure, output, caption):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    with open(os.path.splitext(output)[0] + ".txt", "w") as handle:
        handle.write(textwrap.fill(" ".join(caption.split()), 90, break_long_words=False, break_on_hyphens=False) + "\n")


def noise(folder, output):
    path = os.path.join(folder, "noise.dat")
    figures = measure.noise_figures(path, [])
    source = run_source(folder)
    table = measure.read_table(path, ["frequency", "onoise_spectrum"])
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(table["frequency"], [1e9 * value for value in table["onoise_spectrum"]])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise density (nV/√Hz)")
    axes.set_title("Differential output noise density in the transfer phase")
    axes.grid(True, which="both", alpha=0.3)
    axes.text(0.98, 0.95, f"{figures['out_noise_uv']:.0f} uV rms, 100 Hz to 100 MHz", transform=axes.transAxes, ha="right", va="top")
    save(figure, output, f"""
Differential output noise density of the channel in the transfer phase, an estimate from
ngspice's .noise ({source}). Integrated from 100 Hz to 100 MHz it gives
{figures['out_noise_uv']:.1f} uV rms. Source: {path}.
""")


def loop(folder, output):
    path = os.path.join(folder, "loop_dm.dat")
    table = measure.read_table(path, ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"])
    gain = [measure.tian(tv, ti) for tv, ti in zip(measure.complex_column(table, "tv"), measure.complex_column(table, "ti"))]
    ugf, phase_margin = measure.margin(table["frequency"], gain)
    source = run_source(folder)
    phase = measure.unwrapped_phase(gain)
    phase = [value - 360 * round(phase[0] / 360) for value in phase]
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.4))
    top.semilogx(table["frequency"], [20 * math.log10(abs(value)) for value in gain])
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("Loop gain (dB)")
    top.set_title("Differential loop gain in the transfer phase")
    top.grid(True, which="both", alpha=0.3)
    bottom.semilogx(table["frequency"], phase)
    bottom.axhline(phase_margin - 180, color="grey", linewidth=0.8)
    bottom.axvline(ugf, color="grey", linewidth=0.8)
    bottom.set_ylabel("Loop phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    bottom.grid(True, which="both", alpha=0.3)
    bottom.text(0.02, 0.08, f"unity gain at {ugf / 1e6:.1f} MHz, phase margin {phase_margin:.1f} deg", transform=bottom.transAxes)
    save(figure, output, f"""
Differential loop gain of the channel in the transfer phase, from Tian's double injection at
the OTA's outputs ({source}). The loop gain reaches unity at {ugf / 1e6:.2f} MHz with
{phase_margin:.1f} deg of phase margin. Source: {path}.
""")


def tempsweep(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("# made by make tempsweep"):
        raise MeasureError(f"{path}: the first line does not name the run (# made by make tempsweep ...)")
    rows = list(csv.reader(line for line in lines[1:] if line.strip()))
    if not rows or rows[0] != ["temp_c", "model_error_pct", "status"]:
        raise MeasureError(f"{path}: the header is not temp_c,model_error_pct,status")
    points, failed = [], []
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != 3:
            raise MeasureError(f"{path}:{number}: {len(row)} fields, 3 expected")
        try:
            temp = float(row[0])
            error = float(row[1]) if row[2] == "ok" else None
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if row[2] != "ok":
            failed.append(f"{temp:g} C ({row[2]})")
        elif not math.isfinite(error):
            raise MeasureError(f"{path}:{number}: not a finite number")
        else:
            points.append((temp, error))
    if failed:
        raise MeasureError(f"{path}: the model failed at {', '.join(failed)}")
    if len(points) < 2:
        raise MeasureError(f"{path}: fewer than two temperatures")
    return lines[0][2:].strip(), sorted(points)


def corner_errors(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(LIMITS, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: the header is not that of spec/values.csv")
        rows = [row for row in reader if row["row"] == "transfer_error"]
    points = []
    for row in rows:
        corner = corners.get(row["where"])
        if corner is None:
            raise MeasureError(f"{path}: transfer_error at '{row['where']}', which is no corner")
        try:
            value = float(row["value"])
        except ValueError:
            raise MeasureError(f"{path}: transfer_error at {row['where']} is not a number") from None
        points.append((corner, value, row["netlist"]))
    if not points:
        raise MeasureError(f"{path}: no transfer_error row")
    return points


def temperature(sweep_path, values_path, output):
    made_by, model = tempsweep(sweep_path)
    corners = corner_errors(values_path)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    # the model's error is signed and the row's is its magnitude
    axes.plot([temp for temp, _ in model], [abs(error) for _, error in model], marker=".", label="real-number model, tt, 1.8 V")
    for corner, value, netlist in corners:
        axes.plot([corner["temp"]], [value], marker="o", linestyle="none", label=f"transistors, {corner['name']} ({corner['process']}, {corner['vdd']:g} V)")
    axes.axhline(1.0, color="grey", linewidth=0.8, linestyle="--")
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Transfer error (%)")
    axes.set_title("Transfer error over temperature, dC of ±0.5 pF")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    listed = ", ".join(f"{corner['name']} {value:.2f} %" for corner, value, _ in corners)
    save(figure, output, f"""
Magnitude of the transfer error over temperature at dC of +-0.5 pF, against -dC Vex / Cf with
the kit's Cf. The line is the real-number model, from {sweep_path} ({made_by}). The points are
the transistor channel at the corners, from the signoff run in {values_path}: {listed}. The
dashed line is the 1 % limit.
""")


def main(arguments):
    commands = {"noise": (noise, 2), "loop": (loop, 2), "temperature": (temperature, 3)}
    if not arguments or arguments[0] not in commands or len(arguments) != commands[arguments[0]][1] + 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    command, _ = commands[arguments[0]]
    try:
        command(*arguments[1:])
    except MeasureError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
