#!/usr/bin/env python3
"""Usage: pex_compare.py CORNER LEAVES FLAT, two files that each hold the transfer's error_signed_pct=VALUE."""

import re
import sys

AGREEMENT_PP = 0.05


class CompareError(Exception):
    pass


def signed_error(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror}")
    values = re.findall(r"^error_signed_pct=(\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise CompareError(f"{path}: {len(values)} error_signed_pct figures, one expected")
    try:
        return float(values[0])
    except ValueError:
        raise CompareError(f"{path}: error_signed_pct={values[0]} is not a number")


def compare(leaves, flat):
    """The flat channel's signed transfer error less the leaves', in points, and whether it agrees."""
    difference = flat - leaves
    return difference, abs(difference) <= AGREEMENT_PP


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    corner = argv[1]
    try:
        leaves = signed_error(argv[2])
        flat = signed_error(argv[3])
    except CompareError as error:
        print(f"pex_compare.py: {error}", file=sys.stderr)
        return 1
    difference, agrees = compare(leaves, flat)
    verdict = "agree" if agrees else f"differ by more than {AGREEMENT_PP} points"
    print(f"{corner}: leaves extracted one by one {leaves:.4f} %, channel extracted flat {flat:.4f} %, "
          f"difference {difference:+.4f} points, {verdict}")
    return 0 if agrees else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
