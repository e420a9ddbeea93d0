#!/usr/bin/env python3
"""Usage: tempsweep.py CSV, the model's transfer error at fifteen temperatures, tt and 1.8 V."""

import datetime
import os
import re
import subprocess
import sys

CONFIG = "signoff/saptca.toml"
CORNER = "tt"
AGREEMENT_PP = 0.25
TEMPERATURES = [round(-40 + k * 165 / 14, 1) for k in range(15)]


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


def main(arguments):
    if len(arguments) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    started = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    logs = os.path.join("build", "logs", "tempsweep")
    os.makedirs(logs, exist_ok=True)
    rows = []
    for temperature in TEMPERATURES:
        command = ["signoff", "sim", CONFIG, "model", "--corner", CORNER, "--samples", "0", "--at", f"temp={temperature:g}"]
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            print(f"tempsweep.py: cannot run signoff: {error}", file=sys.stderr)
            return 1
        output = result.stdout + result.stderr
        with open(os.path.join(logs, f"{temperature:g}.log"), "w") as handle:
            handle.write(output)
        error, state = status(result.returncode, output)
        rows.append(row(temperature, error, state))
        print(rows[-1], flush=True)

    with open(arguments[0], "w") as handle:
        handle.write(f"# made by make tempsweep at commit {commit} on {started}: {' '.join(command[:-1])} temp=T, the model bench's model_error_pct\n")
        handle.write("temp_c,model_error_pct,status\n")
        for line in rows:
            handle.write(line + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
