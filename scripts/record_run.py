#!/usr/bin/env python3
"""Run a bench of runs/runs.toml through signoff sim and record what it printed under doc/runs/."""

import argparse
import csv
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "runs/runs.toml"


def commit():
    """The commit that a record names, refusing a tree that differs from it.

    The records themselves under doc/runs may differ, so that one make target can write several.
    """
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    if not head:
        sys.exit("record_run: no commit to name; run from a clone of the project")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", ".", ":(exclude)doc/runs"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if dirty:
        sys.exit("record_run: the tree has changes that no commit holds, so a record of it could not be "
                 "made again:\n" + dirty)
    return head


def sample_tails(folder):
    """Median, 95th percentile and worst of every row over its mismatch samples."""
    path = folder / "spec" / "values.csv"
    if not path.exists():
        return []
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if "sample" in entry["where"]:
                values.setdefault((entry["row"], entry["unit"]), []).append(float(entry["value"]))
    lines = []
    for (row, unit), numbers in sorted(values.items()):
        numbers.sort()
        median = numbers[len(numbers) // 2]
        p95 = numbers[min(len(numbers) - 1, round(0.95 * (len(numbers) - 1)))]
        lines.append(f"{row}: {len(numbers)} samples, median {median:g} {unit}, "
                     f"95th percentile {p95:g} {unit}, worst {numbers[-1]:g} {unit}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", help="record name, also the folder under build/runs")
    parser.add_argument("bench")
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--samples", type=int)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    # name the commit that the run starts from
    started_at = commit()

    # run the bench at every corner in one signoff sim call
    command = ["signoff", "sim", args.config, args.bench, "--corner", args.corners,
               "--out", f"build/runs/{args.name}", "-j", str(args.jobs)]
    if args.samples is not None:
        command += ["--samples", str(args.samples)]
    print(f"record_run: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    printed = [line for line in result.stdout.splitlines() if line.strip()]
    for line in printed:
        print(f"  {line}")

    # keep the printed lines with the command and the commit, failures too
    status = "signoff sim finished" if result.returncode == 0 else f"FAILED with exit code {result.returncode}"
    record = [f"Run {args.name}", "=" * (4 + len(args.name)), "",
              f"Command: ``make`` target running ``{' '.join(command)}``", "",
              f"Commit: {started_at}", "", f"Result: {status}.", "", "::", ""]
    record += [f"   {line}" for line in printed + result.stderr.strip().splitlines()[-5:]]
    record.append("")
    tails = sample_tails(ROOT / "build" / "runs" / args.name)
    if tails:
        record += ["Over the mismatch samples:", ""] + [f"- {line}" for line in tails] + [""]
        for line in tails:
            print(f"  {line}")
    out = ROOT / "doc" / "runs" / f"{args.name}.rst"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(record))
    print(f"record_run: recorded in {out.relative_to(ROOT)}")
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
