#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sequence.py          DLL controller outputs by controller cycle
# ---------------------------------------------------------------------------
"""Reads the eprvcd dump of a deck written with bench/cosim/deck.sh and prints
the controller's outputs at every controller cycle in which one changed.

usage: sequence.py VCD [PREFIX]"""

import re
import sys

OUTPUTS = ("band0", "band1", "pump0", "pump1", "bias_en", "preset", "arm", "locked", "loss", "cal_fail")
COLUMNS = ("band", "pump", "bias_en", "preset", "arm", "locked", "loss", "cal_fail")
COLUMN = {name: index for index, name in enumerate(COLUMNS)}


class SequenceError(Exception):
    pass


def read(path, prefix="ctrl"):
    """Changes (time, name, value) of a VCD, names without the prefix."""
    try:
        text = open(path).read()
    except OSError as error:
        raise SequenceError(f"{path}: {error.strerror}")
    scale = re.search(r"\$timescale\s+1\s*(fs|ps)\s+\$end", text)
    if scale is None:
        raise SequenceError(f"{path}: no timescale of 1 fs or 1 ps")
    unit = 1e-15 if scale.group(1) == "fs" else 1e-12

    names, changes, now = {}, [], 0.0
    for line in text.splitlines():
        line = line.strip()
        match = re.match(r"\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end", line)
        if match:
            names[match.group(1)] = match.group(2).removeprefix(prefix + "_")
        elif line.startswith("#"):
            now = int(line[1:]) * unit
        elif line and line[0] in "01xzXZ" and line[1:] in names:
            changes.append((now, names[line[1:]], line[0].lower()))
    for name in ("clk", "rst_n") + OUTPUTS:
        if name not in names.values():
            raise SequenceError(f"{path}: no {prefix}_{name}")
    return changes


def sequence(changes):
    """Controller clock edges after reset, and one row (cycle, time, values)
    for each cycle in which an output changed. Cycle 0 is the first edge."""
    release = next((t for t, name, value in changes if name == "rst_n" and value == "1"), None)
    if release is None:
        raise SequenceError("rst_n never rose at the controller")
    edges = [t for t, name, value in changes if name == "clk" and value == "1" and t > release]
    if len(edges) < 2:
        raise SequenceError("fewer than two controller clock edges after reset")

    def cycle(t):
        return sum(1 for e in edges if e <= t) - 1

    level, groups = {}, {}
    for t, name, value in changes:
        if name not in OUTPUTS:
            continue
        if t <= release:
            level[name] = value
        else:
            groups.setdefault(cycle(t), []).append((t, name, value))

    def bit(name):
        return int(level[name]) if level.get(name) in ("0", "1") else None

    def number(low, high):
        a, b = bit(low), bit(high)
        return None if a is None or b is None else a + 2 * b

    rows = []
    for index in sorted(groups):
        for t, name, value in groups[index]:
            level[name] = value
        row = (number("band0", "band1"), number("pump0", "pump1"),
               *(bit(name) for name in COLUMNS[2:]))
        if not rows or row != rows[-1][2]:
            rows.append((index, groups[index][0][0], row))
    return edges, rows


def table(rows):
    lines = [f"{'time ns':>9} {'cycle':>5}  " + " ".join(COLUMNS)]
    for index, t, row in rows:
        lines.append(f"{t * 1e9:9.3f} {index:5d}  "
                     + " ".join(f"{'x' if v is None else v:>{len(c)}}" for v, c in zip(row, COLUMNS)))
    return "\n".join(lines)


def changes_of(rows, name, before, after):
    """(cycle, time) of each change of one column from before to after"""
    column = COLUMN[name]
    return [(index, t) for (_, _, old), (index, t, new) in zip(rows, rows[1:])
            if old[column] == before and new[column] == after]


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__.splitlines()[-1])
    try:
        changes = read(*sys.argv[1:])
        edges, rows = sequence(changes)
    except SequenceError as error:
        sys.exit(f"sequence.py: {error}")
    print(table(rows))
    intervals = [b - a for a, b in zip(edges, edges[1:])]
    print(f"controller_clock_ns = {sum(intervals) / len(intervals) * 1e9:.4f}")
    print(f"controller_edges = {len(edges)}")
    locks = changes_of(rows, "locked", 0, 1)
    if locks:
        print(f"lock_cycle = {locks[0][0]}")
        print(f"lock_time_ns = {locks[0][1] * 1e9:.3f}")


if __name__ == "__main__":
    main()
