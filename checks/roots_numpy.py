#!/usr/bin/env python3
import itertools
import math
import sys

import numpy

TOLERANCE = 1e-9
COLUMNS = ["axis", "lpos", "rpos", "a3", "a2", "a1", "a0",
           "root1_re", "root1_im", "root2_re", "root2_im", "root3_re", "root3_im", "verdict"]


def fail(message):
    print(f"roots cross-check FAILED: {message}")
    sys.exit(1)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{where}: '{text}' is not finite")
    return value


def read(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    rows = []
    header = None
    for number_of_line, line in enumerate(lines, 1):
        where = f"{path} line {number_of_line}"
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split("\t")
        if header is None:
            if fields != COLUMNS:
                fail(f"{where}: columns are not {' '.join(COLUMNS)}")
            header = fields
            continue
        if len(fields) != len(COLUMNS):
            fail(f"{where}: {len(fields)} fields, not {len(COLUMNS)}")
        values = [number(text, where) for text in fields[1:13]]
        coefficients = values[2:6]
        roots = [complex(values[6 + 2 * index], values[7 + 2 * index]) for index in range(3)]
        rows.append((where, fields[0], values[0], values[1], coefficients, roots))
    if header is None:
        fail(f"{path} has no column line")
    if not rows:
        fail(f"{path} has no locus points")
    return rows


def relative(reference, other, scale):
    # a root at the origin is judged against the largest root instead
    return abs(reference - other) / (abs(reference) if reference != 0 else scale)


# Pairs each numpy root with a Tcl root, taking the pairing whose largest
# relative difference is least.
def worst_difference(tcl_roots, numpy_roots):
    scale = max(abs(root) for root in numpy_roots) or 1.0
    best = None
    for order in itertools.permutations(range(len(tcl_roots))):
        difference = max(relative(numpy_roots[index], tcl_roots[order[index]], scale)
                         for index in range(len(numpy_roots)))
        if best is None or difference < best:
            best = difference
    return best


def main(arguments):
    if len(arguments) != 1:
        print("usage: roots_numpy.py LOCUS_TSV")
        return 2
    rows = read(arguments[0])
    worst = (0.0, None)
    misses = []
    for where, axis, lpos, rpos, coefficients, roots in rows:
        reference = list(numpy.roots(coefficients))
        if len(reference) != len(roots):
            fail(f"{where}: numpy gives {len(reference)} roots, the file {len(roots)}")
        difference = worst_difference(roots, reference)
        if difference > worst[0] or worst[1] is None:
            worst = (difference, where)
        if difference > TOLERANCE:
            misses.append(f"{where} ({axis}, L_pos {lpos:.6g} H, R_pos {rpos:.6g} Ohm): {difference:.3g}")
    noun = "point" if len(rows) == 1 else "points"
    print(f"{len(rows)} locus {noun}, largest relative difference {worst[0]:.3g} ({worst[1]}), limit {TOLERANCE:g}")
    if misses:
        fail("roots apart by more than the limit at " + "; ".join(misses))
    print("roots cross-check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
