#!/usr/bin/env python3
"""emeladder_logic benches in Icarus Verilog"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "emeladder_logic.sv"
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")

# bench, figure it must print
BENCHES = [
    ("logic_tb", "failures"),
    ("logic_reset_tb", "unknown_outputs"),
]


class BenchError(Exception):
    pass


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder) if folder else ROOT / "build" / "logic_bench"
    path.mkdir(parents=True, exist_ok=True)
    return path.resolve()


def run_tool(command, work, log_path, relay):
    try:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"can't start {command[0]}: {error}")
    lines = []
    with open(log_path, "w") as log:
        for line in process.stdout:
            log.write(line)
            lines.append(line.rstrip("\n"))
            relay(lines[-1])
    return process.wait(), lines


def compile_bench(name, work):
    source = ROOT / "benches" / f"{name}.sv"
    image = work / f"{name}.vvp"
    print(f"logic: compiling {source.relative_to(ROOT)}", flush=True)
    seen = set()

    # print each compiler message once; the generate loop repeats them
    def relay(line):
        if line not in seen:
            seen.add(line)
            print(f"  {line}", flush=True)

    command = ["iverilog", "-g2012", "-o", str(image), str(RTL), str(source)]
    code, _ = run_tool(command, work, work / f"{name}_compile.log", relay)
    if code != 0 or not image.is_file():
        raise BenchError(f"{name} did not compile (iverilog exit {code})")
    return image


def run_bench(name, image, work):
    print(f"logic: running {name}", flush=True)

    # relay progress, keep figures for the summary below
    def relay(line):
        if not FIGURE.match(line):
            print(f"  {line}", flush=True)

    code, lines = run_tool(["vvp", "-n", str(image)], work, work / f"{name}.log", relay)
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = int(match.group(2))
    if code != 0:
        raise BenchError(f"{name} stopped with exit {code}")
    if not any(line.startswith(f"{name}: finished") for line in lines):
        raise BenchError(f"{name} did not reach its end")
    if figures.get("checks", 0) <= 0:
        raise BenchError(f"{name} printed no checks")
    return figures


def main():
    work = work_folder()
    print(f"logic: working in {work}", flush=True)
    results = {}
    errors = []
    for name, figure in BENCHES:
        try:
            image = compile_bench(name, work)
            figures = run_bench(name, image, work)
            if figure not in figures:
                raise BenchError(f"{name} printed no line '{figure} = N'")
            results[figure] = figures[figure]
            print(f"logic: {name} made {figures['checks']} checks", flush=True)
        except BenchError as error:
            errors.append(str(error))
            print(f"logic: error: {error}", flush=True)

    for _, figure in BENCHES:
        if figure in results:
            print(f"{figure} = {results[figure]}")
    if errors:
        print(f"logic: {len(errors)} bench(es) failed to run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
