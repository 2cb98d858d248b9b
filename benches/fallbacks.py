#!/usr/bin/env python3
"""Operating-point fallbacks in a bench's ngspice log"""

import argparse
import dataclasses
import os
import pathlib
import sys

# ngspice notes that open a fallback after plain Newton iteration failed
FALLBACK_NOTES = (
    "Go directly to gmin stepping",
    "Starting dynamic gmin stepping",
    "Starting true gmin stepping",
    "Starting spice3 gmin stepping",
    "Starting source stepping",
    "Transient op started",
)


class LogError(ValueError):
    """A run log that can't show how its operating points were found."""


@dataclasses.dataclass
class Count:
    """Analyses that needed a fallback, split by the deck's marks."""

    start_points: int
    start_fallbacks: int
    points: int
    fallbacks: int


def count(text, bench):
    """Count the marked analyses of a log whose operating point needed a fallback.

    The deck echoes 'BENCH: start point ...' before an analysis that only seeds
    the nodesets of later ones, 'BENCH: point ...' before every analysis whose
    values it reads, and 'BENCH: done' after the last. A fallback note belongs
    to the last mark above it. A note above every mark or below the end, or a
    log without a point or an end, is refused.
    """
    start_mark, point_mark, done_mark = f"{bench}: start point", f"{bench}: point", f"{bench}: done"
    marks = []
    done = False
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith(start_mark) or stripped.startswith(point_mark):
            if done:
                raise LogError(f"line {number}: a mark follows '{done_mark}'")
            marks.append([stripped.startswith(point_mark), False])
        elif stripped == done_mark:
            if done:
                raise LogError(f"line {number}: '{done_mark}' appears twice")
            done = True
        elif any(note in stripped for note in FALLBACK_NOTES):
            if done:
                raise LogError(f"line {number}: a fallback after '{done_mark}'")
            if not marks:
                raise LogError(f"line {number}: a fallback above the first mark")
            marks[-1][1] = True
    points = [fell for measured, fell in marks if measured]
    starts = [fell for measured, fell in marks if not measured]
    if not points:
        raise LogError(f"no '{point_mark}' mark, so no measured analysis")
    if not done:
        raise LogError(f"no '{done_mark}' mark, so the run stopped before its end")
    return Count(len(starts), sum(starts), len(points), sum(points))


def read(folder, bench):
    """Count the fallbacks in FOLDER/run.log."""
    path = pathlib.Path(folder) / "run.log"
    if not path.is_file():
        raise LogError(f"{path} is missing")
    return count(path.read_text(errors="replace"), bench)


def report(found, bench):
    """Print the count, and the figure that a fallback at a measured point fails."""
    print(f"{bench}: {found.fallbacks} of {found.points} measured analyses and "
          f"{found.start_fallbacks} of {found.start_points} start points needed a fallback")
    print(f"fallbacks = {found.fallbacks}")


def main():
    parser = argparse.ArgumentParser(description="Count the fallbacks of a bench run, failing on any.")
    parser.add_argument("bench", help="bench name that starts the deck's marks")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        found = read(args.folder, args.bench)
    except LogError as error:
        sys.exit(f"fallbacks: {error}")
    report(found, args.bench)
    if found.fallbacks:
        sys.exit(f"fallbacks: {found.fallbacks} measured analyses of {args.bench} needed a fallback")


if __name__ == "__main__":
    main()
