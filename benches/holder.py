#!/usr/bin/env python3
"""emeladder holder bench: loop gain of the dump-bus holder in the core"""

import dataclasses
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import fallbacks  # noqa: E402
from emeladder import characterise  # noqa: E402

# ladder codes that dump the most (12.8 uA) and the least (the termination's 0.1 uA)
CODES = [0, 127]
PIN_ENDS = {0: "low", 1: "high"}
PROBE = "vholder_probe"
INJECTOR = "iholder_probe"
LOAD_NET = "HOLDER_LOAD"
SWEEP = "dec 20 100 1g"


class BenchError(RuntimeError):
    """A holder run that can't give a phase margin."""


@dataclasses.dataclass
class Crossing:
    frequency: float
    margin: float
    direction: str


def crossings(frequency, gain_db, phase_deg):
    """Every 0 dB crossing of a loop gain, each interpolated linearly in frequency.

    The margin is 180 deg plus the phase there, wrapped into -180 to 180 deg.
    A loop without gain at the first frequency, or with gain left at the last,
    can't be judged.
    """
    frequency, gain_db, phase_deg = (np.asarray(values, dtype=float) for values in (frequency, gain_db, phase_deg))
    if not (len(frequency) == len(gain_db) == len(phase_deg)) or len(frequency) < 2:
        raise BenchError("the loop gain needs at least two points of frequency, gain and phase")
    if not all(np.all(np.isfinite(values)) for values in (frequency, gain_db, phase_deg)):
        raise BenchError("the loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise BenchError("the frequencies do not rise")
    if gain_db[0] <= 0:
        raise BenchError(f"no loop gain at {frequency[0]:g} Hz")
    if gain_db[-1] >= 0:
        raise BenchError(f"the loop gain is still at or above 0 dB at {frequency[-1]:g} Hz")

    found = []
    for index in range(1, len(frequency)):
        before, after = gain_db[index - 1], gain_db[index]
        if (before > 0) == (after > 0):
            continue
        share = before / (before - after)
        where = frequency[index - 1] + share * (frequency[index] - frequency[index - 1])
        phase = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
        margin = (180 + phase + 180) % 360 - 180
        found.append(Crossing(float(where), float(margin), "falling" if before > 0 else "rising"))
    return found


def read_loop(path):
    """Frequency, gain (dB) and phase (deg) from a wrdata file with vector names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "loop_db", "loop_phase"]:
        raise BenchError(f"{path} does not start with the names frequency loop_db loop_phase")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            if len(words) != 3:
                raise ValueError
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"{path}, line {number}: expected three numbers, got {' '.join(words)!r}") from None
    if not rows:
        raise BenchError(f"{path} holds no points")
    return np.array(rows).T


def open_out_stage(netlist):
    """The netlist with out_stage's follower gate taken out onto a probe.

    The follower is found by its connections (the NMOS from VDD to DUMP), so an
    extracted out_stage with renumbered devices is opened as well. Its gate net
    is renamed on the follower alone, and the probe joins the two.
    """
    lines = pathlib.Path(netlist).read_text().replace("\n+", " ").splitlines()
    start = [index for index, line in enumerate(lines) if re.match(r"\s*\.subckt\s+out_stage\s", line, re.I)]
    if len(start) != 1:
        raise BenchError(f"expected one out_stage in {netlist}, found {len(start)}")
    ports = [word.upper() for word in lines[start[0]].split()[2:] if "=" not in word]
    if "VDD" not in ports or "DUMP" not in ports:
        raise BenchError(f"out_stage has no VDD or DUMP port: {' '.join(ports)}")
    end = next((index for index in range(start[0] + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise BenchError("out_stage has no .ends")

    followers, gates, inner = [], set(), set()
    for index in range(start[0] + 1, end):
        words = lines[index].split()
        if not words or words[0].startswith("*"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        inner.update(node.upper() for node in nodes[:-1])
        if (len(nodes) == 5 and nodes[-1].lower() == "sg13_hv_nmos"
                and nodes[0].upper() == "VDD" and nodes[2].upper() == "DUMP"):
            followers.append(index)
            gates.add(nodes[1])
    if not followers:
        raise BenchError("out_stage has no NMOS follower from VDD to DUMP")
    if len(gates) != 1:
        raise BenchError(f"the followers from VDD to DUMP have more than one gate net: {sorted(gates)}")
    gate = gates.pop()
    if gate.upper() in ports:
        raise BenchError(f"the follower's gate {gate} is a port of out_stage")
    if LOAD_NET in inner:
        raise BenchError(f"out_stage already has a net {LOAD_NET}")

    for index in followers:
        words = lines[index].split()
        words[2] = LOAD_NET
        lines[index] = " ".join(words)
    probes = ["* loop broken at the follower's gate, double injection",
              f"V{PROBE[1:]} {LOAD_NET} {gate} dc 0 ac 0",
              f"I{INJECTOR[1:]} 0 {gate} dc 0 ac 0"]
    lines[end:end] = probes
    return "\n".join(lines) + "\n", gate, len(followers)


def point_lines(side, code, gate):
    """Operating point, both injections and the loop gain of one pin end and ladder code."""
    inner = "xdut.xloop.xout"
    name = f"{side}_{code}"
    lines = characterise.set_code_lines(code)
    lines += [f"alterparam side={side}",
              f"let pin = 0.8 + {side} * (supply - 1.6)",
              "alterparam pin=$&pin",
              f"let drive = pin + {code} * 100n * 1k",
              "alterparam drive=$&drive",
              "reset",
              f"echo \"holder: point pin end {side}, ladder code {code}, operating point\"",
              "op"]
    lines += characterise.latch_check_lines(f"wrong_{name}")
    lines += ["let offset = v(xdut.xloop.node) - v(xdut.xloop.dumpbus)",
              f"echo value offset_{name} $&offset",
              f"echo value dumpbus_{name} $&v(xdut.xloop.dumpbus)",
              f"echo value follower_gate_{name} $&v({inner}.{gate.lower()})",
              f"echo value iout_{name} $&v(IOUT)",
              "setplot const",
              f"alter v.{inner}.{PROBE} ac = 1",
              f"alter i.{inner}.{INJECTOR} ac = 0",
              f"echo \"holder: point pin end {side}, ladder code {code}, voltage injection\"",
              f"ac {SWEEP}",
              f"let vx = v({inner}.{gate.lower()})",
              f"let vy = v({inner}.{LOAD_NET.lower()})",
              "set first = $curplot",
              f"alter v.{inner}.{PROBE} ac = 0",
              f"alter i.{inner}.{INJECTOR} ac = 1",
              f"echo \"holder: point pin end {side}, ladder code {code}, current injection\"",
              f"ac {SWEEP}",
              f"let iv = i(v.{inner}.{PROBE})",
              "let tv = -{$first}.vx / {$first}.vy",
              "let ti = -(1 + iv) / iv",
              "let loop = (tv * ti - 1) / (tv + ti + 2)",
              "let loop_db = db(loop)",
              "let loop_phase = 180 / pi * cph(loop)",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata holder_loop_{name}.txt loop_db loop_phase",
              "setplot const"]
    return lines


def holder_deck(header, netlist, gate):
    lines = ["emeladder holder: dump-bus holder loop gain, broken at its follower's gate"]
    lines += characterise.core_lines(header, netlist)
    lines += ["Xload IOUT load_drive 0 pin_load", ".option method=gear reltol=1e-4", ".control",
              "echo \"holder: start point, pin end 0\"", "op",
              "let supply_now = v(VDD)", "set supply_text = $&supply_now", ".endc",
              f".include {characterise.ROOT}/build/bench/core_nodesets_low.spice",
              f".include {characterise.ROOT}/build/bench/core_nodesets_high.spice",
              ".control",
              "setplot const",
              "let supply = $supply_text",
              "echo value supply $&supply",
              "let high_end = supply - 0.8",
              "alterparam side=1",
              "alterparam pin=$&high_end",
              "alterparam drive=$&high_end",
              "reset",
              "echo \"holder: start point, pin end 1\"",
              "op",
              ".endc",
              f".include {characterise.ROOT}/build/bench/core_nodesets_high.spice",
              ".control",
              "setplot const",
              "let supply = $supply_text"]
    for side in PIN_ENDS:
        for code in CODES:
            lines += point_lines(side, code, gate)
    lines += ["echo \"holder: done\"", "echo value done 1", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(folder, name, deck):
    """Run a deck with its notes and echoes in one log, in the order printed."""
    folder = pathlib.Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    print(f"holder: running {name}.sp", flush=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {name}.log")
    for line in text.splitlines():
        if re.match(r"\s*(Error|error)\b", line) or "Error:" in line:
            raise BenchError(f"{name}: {line.strip()}")
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "value":
            try:
                key, number = words[1:]
                values[key] = float(number)
            except ValueError:
                raise BenchError(f"{name}: unparsed line {line!r}") from None
    if values.get("done") != 1:
        raise BenchError(f"{name}: the run stopped before its end, see {name}.log")
    return text, values


def main():
    try:
        settings = characterise.environment()
    except characterise.SimulationError as error:
        raise BenchError(str(error)) from error
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    characterise.write_spiceinit(folder)

    # out_stage with its follower's gate on the probe
    text, gate, followers = open_out_stage(settings["SIGNOFF_NETLIST"])
    netlist = folder / "cells_holder_open.spice"
    netlist.write_text(text)
    print(f"holder: loop broken at {gate}, the gate of {followers} follower device(s)", flush=True)

    log, values = run_ngspice(folder, "holder", holder_deck(settings["SIGNOFF_HEADER"], netlist, gate))
    counted = fallbacks.count(log, "holder")

    # every point must hold its code with NODE at DUMPBUS
    latch_errors, worst = 0, math.inf
    for side, end in PIN_ENDS.items():
        for code in CODES:
            name = f"{side}_{code}"
            try:
                wrong, offset = values[f"wrong_{name}"], values[f"offset_{name}"]
                dumpbus, follower = values[f"dumpbus_{name}"], values[f"follower_gate_{name}"]
                pin, supply = values[f"iout_{name}"], values["supply"]
            except KeyError as error:
                raise BenchError(f"the run printed no {error.args[0]}") from None
            latch_errors += int(wrong)
            print(f"holder: pin end {end}, ladder code {code}: v(iout) {pin:.5f} V, DUMPBUS {dumpbus:.5f} V, "
                  f"follower gate {follower:.4f} V, NODE off DUMPBUS by {offset * 1e3:+.4f} mV, "
                  f"latch errors {wrong:g}", flush=True)
            if abs(offset) > 1e-3:
                raise BenchError(f"NODE is not regulated at ladder code {code}, pin end {end}")
            if abs(pin - (0.8 + side * (supply - 1.6))) > 2e-3:
                raise BenchError(f"the pin is more than 2 mV off its place at ladder code {code}, pin end {end}")

            # judge every crossing, and keep the worst
            found = crossings(*read_loop(folder / f"holder_loop_{name}.txt"))
            for crossing in found:
                print(f"holder: pin end {end}, ladder code {code}: crossover {crossing.frequency / 1e6:.4g} MHz, "
                      f"margin {crossing.margin:.2f} deg, {crossing.direction}", flush=True)
            worst = min(worst, min(crossing.margin for crossing in found))

    fallbacks.report(counted, "holder")
    print(f"latch_errors = {latch_errors}")
    if latch_errors:
        raise BenchError(f"{latch_errors} latches did not hold their switch lines")
    if counted.fallbacks:
        raise BenchError(f"{counted.fallbacks} measured analyses needed a fallback")
    print(f"pm_deg = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fallbacks.LogError, characterise.SimulationError) as error:
        print(f"holder: {error}", file=sys.stderr)
        sys.exit(1)
