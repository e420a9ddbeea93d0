#!/usr/bin/env python3
"""Checks a supply or temperature given to make against the specification's ranges."""

import sys

RANGES = {"vdd": (1.62, 1.98, "V"), "temp": (-40.0, 125.0, "C")}


def check(name, text):
    low, high, unit = RANGES[name]
    try:
        value = float(text)
    except ValueError:
        return f"{name.upper()}={text} is not a number; give {low:g} to {high:g} {unit}"
    if not low <= value <= high:
        return f"{name.upper()}={text} is outside {low:g} to {high:g} {unit}"
    return None


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in RANGES:
        print("usage: condition.py vdd|temp VALUE", file=sys.stderr)
        sys.exit(2)
    message = check(sys.argv[1], sys.argv[2])
    if message:
        print(message, file=sys.stderr)
        sys.exit(2)
