#!/usr/bin/env python3
import math
import sys

import numpy

RELATIVE = 1e-6
FLOOR = 1e-12
SECTIONS = ["G", "C", "eigenvalues"]


def fail(message):
    print(f"eigen cross-check FAILED: {message}")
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
    sections = {}
    current = None
    for number_of_line, line in enumerate(lines, 1):
        where = f"{path} line {number_of_line}"
        if not line.strip() or line.startswith("#"):
            continue
        name = line.strip()
        if name in SECTIONS:
            if name in sections:
                fail(f"{where}: a second {name} section")
            expected = SECTIONS[len(sections)]
            if name != expected:
                fail(f"{where}: the {expected} section is missing before {name}")
            current = sections[name] = []
            continue
        if current is None:
            fail(f"{where}: data before the G section")
        current.append((where, [number(text, where) for text in line.split("\t")]))
    for name in SECTIONS:
        if name not in sections:
            fail(f"{path} has no {name} section")

    size = len(sections["G"])
    if size == 0:
        fail(f"{path}: the G section has no rows")
    matrices = []
    for name in ["G", "C"]:
        rows = sections[name]
        if len(rows) != size:
            fail(f"{path}: the {name} section has {len(rows)} rows, not {size}")
        for where, row in rows:
            if len(row) != size:
                fail(f"{where}: {len(row)} fields in a row of {name}, not {size}")
        matrices.append(numpy.array([row for where, row in rows]))
    values = []
    for where, row in sections["eigenvalues"]:
        if len(row) != 2:
            fail(f"{where}: {len(row)} fields for an eigenvalue, not 2")
        values.append((where, complex(row[0], row[1])))
    return matrices[0], matrices[1], values


# Variables with neither a row nor a column in C are eliminated through
# their own rows of G.
def reduce(path, conductance, capacitance):
    empty = ~(capacitance.any(axis=0) | capacitance.any(axis=1))
    dynamic = numpy.flatnonzero(~empty)
    algebraic = numpy.flatnonzero(empty)
    if len(dynamic) == 0:
        fail(f"{path}: the capacitance matrix is zero")
    reduced = conductance[numpy.ix_(dynamic, dynamic)]
    try:
        if len(algebraic) > 0:
            coupling = numpy.linalg.solve(conductance[numpy.ix_(algebraic, algebraic)],
                                          conductance[numpy.ix_(algebraic, dynamic)])
            reduced = reduced - conductance[numpy.ix_(dynamic, algebraic)] @ coupling
        return -numpy.linalg.solve(capacitance[numpy.ix_(dynamic, dynamic)], reduced)
    except numpy.linalg.LinAlgError as error:
        fail(f"{path}: reduction failed ({error})")


def limit(reference, scale):
    return RELATIVE * abs(reference) + FLOOR * scale


def relative(reference, other, scale):
    # an eigenvalue at the origin is judged against the largest instead
    return abs(reference - other) / (abs(reference) if reference != 0 else scale)


# One-to-one pairing by augmenting paths over the pairs within the limit.
# Returns the numpy partner of every Tcl eigenvalue, None where there is none.
def pairing(allowed, count):
    partner_of_numpy = [None] * count

    def augment(index, visited):
        for other in allowed[index]:
            if other in visited:
                continue
            visited.add(other)
            if partner_of_numpy[other] is None or augment(partner_of_numpy[other], visited):
                partner_of_numpy[other] = index
                return True
        return False

    for index in range(len(allowed)):
        augment(index, set())
    partners = [None] * len(allowed)
    for other, index in enumerate(partner_of_numpy):
        if index is not None:
            partners[index] = other
    return partners


def main(arguments):
    if len(arguments) != 1:
        print("usage: eigen_numpy.py CHECK_FILE")
        return 2
    path = arguments[0]
    conductance, capacitance, values = read(path)
    matrix = reduce(path, conductance, capacitance)
    if not numpy.all(numpy.isfinite(matrix)):
        fail(f"{path}: the reduced matrix is not finite")
    reference = numpy.linalg.eigvals(matrix)
    if len(reference) != len(values):
        fail(f"{path} lists {len(values)} eigenvalues, numpy finds {len(reference)}")
    scale = max(abs(reference)) or 1.0

    # nearest partners first, so the pairing found keeps differences small
    allowed = []
    for where, value in values:
        near = [other for other in range(len(reference))
                if abs(value - reference[other]) <= limit(reference[other], scale)]
        allowed.append(sorted(near, key=lambda other: abs(value - reference[other])))
    partners = pairing(allowed, len(reference))
    for (where, value), partner in zip(values, partners):
        if partner is None:
            nearest = min(reference, key=lambda other: abs(value - other))
            fail(f"eigenvalue {value:.9g} ({where}) has no numpy partner within the limit, "
                 f"nearest {nearest:.9g} at a relative difference of {relative(nearest, value, scale):.3g}")

    worst = max(relative(reference[partner], value, scale)
                for (where, value), partner in zip(values, partners))
    print(f"eigen cross-check passed: {len(values)} eigenvalues, largest relative difference {worst:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
