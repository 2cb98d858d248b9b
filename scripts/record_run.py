#!/usr/bin/env python3
"""Run a deck at several corners and record what it printed under doc/runs/."""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "none"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name")
    parser.add_argument("deck")
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    record = [f"Run {args.name}", "=" * (4 + len(args.name)), "",
              f"Command: ``{' '.join(sys.argv[0:1] + sys.argv[1:])}``", "",
              f"Commit: {commit()}", ""]
    failed = False
    for corner in args.corners.split(","):
        command = [sys.executable, str(ROOT / "scripts" / "run_deck.py"), args.deck, "--corner", corner,
                   "--seed", str(args.seed)] + (["--mismatch"] if args.mismatch else [])
        print(f"record_run: {args.name} at {corner}", flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        figures = [match.groups() for match in map(FIGURE.match, result.stdout.splitlines()) if match]
        status = ("ngspice finished without error" if result.returncode == 0
                  else "FAILED: " + result.stderr.strip().splitlines()[-1])
        failed |= result.returncode != 0
        record += [f"{corner}", "-" * len(corner), "", f"{status}.", ""]
        record += [f"- {name} = {value}" for name, value in figures]
        record.append("")
        for name, value in figures:
            print(f"  {name} = {value}")

    out = ROOT / "doc" / "runs" / f"{args.name}.rst"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(record))
    print(f"record_run: recorded in {out.relative_to(ROOT)}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
