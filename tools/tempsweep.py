#!/usr/bin/env python3
"""Usage: tempsweep.py CSV [JOBS], the model's transfer error at fifteen temperatures, tt and 1.8 V.

The fifteen temperatures run as one signoff sweep on JOBS cores (default: all of them)."""

import datetime
import os
import re
import subprocess
import sys

CONFIG = "signoff/saptca.toml"
CORNER = "tt"
AGREEMENT_PP = 0.25
TEMPERATURES = [round(-40 + k * 165 / 14, 1) for k in range(15)]
OUT = os.path.join("build", "signoff", "tempsweep")


def figure(output, name):
    values = re.findall(rf"\b{name}=([-+0-9.eE]+)", output)
    return float(values[-1]) if values else None


def status(returncode, output):
    """ok, or the failure in a few words without commas."""
    error = figure(output, "model_error_pct")
    agreement = figure(output, "agreement_pp")
    if error is None or agreement is None:
        lines = [line for line in output.splitlines() if line.strip()]
        last = lines[-1] if lines else "no output"
        return None, f"no model figures (exit {returncode}): {last}".replace(",", ";")[:200]
    if agreement > AGREEMENT_PP:
        return error, f"agreement {agreement:.3f} pp over {AGREEMENT_PP} pp"
    if returncode != 0:
        return error, f"signoff sim exit {returncode}"
    return error, "ok"


def row(temperature, error, state):
    value = "" if error is None else f"{error:.4f}"
    return f"{temperature:g},{value},{state}"


def split_sweep(output, temperatures):
    """Each temperature's lines of a sweep's output, by the 'temp=T' that signoff prints on them."""
    lines = {temperature: [] for temperature in temperatures}
    for line in output.splitlines():
        match = re.search(r"\btemp=([-+0-9.eE]+):", line)
        if not match:
            continue
        value = float(match[1])
        for temperature in temperatures:
            if abs(value - temperature) < 1e-6:
                lines[temperature].append(line)
    return {temperature: "\n".join(found) for temperature, found in lines.items()}


def sweep_command(jobs):
    temperatures = ",".join(f"{temperature:g}" for temperature in TEMPERATURES)
    return ["signoff", "sim", CONFIG, "model", "--corner", CORNER, "--samples", "0",
            "--at", f"temp={temperatures}", "-j", str(jobs), "--out", OUT]


def main(arguments):
    if len(arguments) not in (1, 2) or (len(arguments) == 2 and not arguments[1].isdigit()):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    jobs = int(arguments[1]) if len(arguments) == 2 else os.cpu_count() or 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    started = datetime.datetime.now()
    command = sweep_command(jobs)
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        print(f"tempsweep.py: cannot run signoff: {error}", file=sys.stderr)
        return 1
    output = result.stdout + result.stderr
    logs = os.path.join("build", "logs")
    os.makedirs(logs, exist_ok=True)
    with open(os.path.join(logs, "tempsweep.log"), "w") as handle:
        handle.write(output)

    rows = []
    failed = False
    for temperature, lines in split_sweep(output, TEMPERATURES).items():
        error, state = status(result.returncode, lines)
        failed = failed or state != "ok"
        rows.append(row(temperature, error, state))
        print(rows[-1], flush=True)
    seconds = (datetime.datetime.now() - started).total_seconds()
    print(f"tempsweep.py: {len(TEMPERATURES)} temperatures on {jobs} cores in {seconds:.0f} s")

    with open(arguments[0], "w") as handle:
        handle.write(f"# made by make tempsweep at commit {commit} on {started:%Y-%m-%d %H:%M} in {seconds:.0f} s on {jobs} cores: "
                     f"{' '.join(command[:8])} temp=T, the model bench's model_error_pct\n")
        handle.write("temp_c,model_error_pct,status\n")
        for line in rows:
            handle.write(line + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
