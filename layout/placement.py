"""msb_array placement table."""

import argparse
import sys
from pathlib import Path

BRANCHES = 8
GRID = 16
HEADER = "name,kind,branch,x,y,orient"
COMMENT = "# Written by layout/placement.py. Edit the generator, not this table."

# Unit grid pitches. Drain and source channels alternate, and a source channel also holds VBN.
COLUMN_PITCH = 11.0
ROW_PITCHES = (12.4, 13.6)
GRID_ORIGIN = (8.0, 72.0)

CASCODE_Y = 306.0
CASCODE_ORIGIN = 15.75
CASCODE_PITCH = 24.5

RESISTOR_X = 101.5
RESISTOR_ORIGIN = 3.0
RESISTOR_PITCH = 3.5


def unit_branch(row, column):
    """Branch of an inner grid position, or 0 for the dummy ring.

    The lower half steps every row by two columns, and the upper half is the lower half turned by
    180 degrees, so each branch has its centroid at the grid's centre.
    """
    if not (1 <= row <= GRID and 1 <= column <= GRID):
        return 0
    if row > GRID // 2:
        return unit_branch(GRID + 1 - row, GRID + 1 - column)
    return (column - 1 + 2 * ((row - 1) % 4)) % BRANCHES + 1


def rows():
    """Every device of the array as (name, kind, branch, x, y, orient)."""
    table = []
    counts = {branch: 0 for branch in range(BRANCHES + 1)}
    y = GRID_ORIGIN[1]
    for row in range(GRID + 2):
        orient = "N" if row % 2 == 0 else "MX"
        for column in range(GRID + 2):
            branch = unit_branch(row, column)
            name = f"MD[{counts[0]}]" if branch == 0 else f"MU{branch}[{counts[branch]}]"
            counts[branch] += 1
            table.append((name, "unit", branch, GRID_ORIGIN[0] + COLUMN_PITCH * column, y, orient))
        y += ROW_PITCHES[row % 2]

    for branch in range(1, BRANCHES + 1):
        table.append((f"MC{branch}", "cascode", branch, CASCODE_ORIGIN + CASCODE_PITCH * (branch - 1), CASCODE_Y, "N"))

    # Stack the resistor pairs mirrored about the row's centre, with a dummy at each end
    order = [("RD1", 0)] + [(f"R{branch}A", branch) for branch in range(1, BRANCHES + 1)]
    order += [(f"R{branch}B", branch) for branch in range(BRANCHES, 0, -1)] + [("RD2", 0)]
    for index, (name, branch) in enumerate(order):
        table.append((name, "resistor", branch, RESISTOR_X, RESISTOR_ORIGIN + RESISTOR_PITCH * index, "R90"))
    return table


def render():
    lines = [HEADER]
    lines += [f"{name},{kind},{branch},{x:.3f},{y:.3f},{orient}" for name, kind, branch, x, y, orient in rows()]
    return "\n".join(lines + [COMMENT]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="the placement table to write, or to compare with --check")
    parser.add_argument("--check", action="store_true", help="compare the table with the generator's output")
    arguments = parser.parse_args()

    text = render()
    path = Path(arguments.table)
    if arguments.check:
        if not path.is_file():
            sys.exit(f"placement: fail, {path} is missing")
        if path.read_text() != text:
            sys.exit(f"placement: fail, {path} differs from the generator's output")
        print(f"placement: {path} matches the generator")
        return
    path.write_text(text)
    print(f"placement: {len(rows())} devices written to {path}")


if __name__ == "__main__":
    main()
