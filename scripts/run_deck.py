#!/usr/bin/env python3
"""Deck runner for recorded runs and block work."""

import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "emeladder.limits.toml"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RES = {"wcs": "res_wcs", "bcs": "res_bcs", None: "res_typ"}
CAP = {"wcs": "cap_wcs", "bcs": "cap_bcs", None: "cap_typ"}


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(corner, mismatch, seed):
    suffix = "_mismatch" if mismatch else ""
    process = corner["process"]
    res = RES[corner.get("res")]
    lines = [
        f"* run at {corner['name']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerRES.lib {res}{suffix}",
        f".lib {MODELS}/cornerCAP.lib {CAP[corner.get('cap')]}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return lines


def netlists():
    found = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", help="run folder (default build/runs/DECK/CORNER)")
    args = parser.parse_args()

    table = corners()
    if args.corner not in table:
        sys.exit(f"run_deck: no corner {args.corner!r} in {LIMITS.name}")
    deck = pathlib.Path(args.deck).resolve()
    out = pathlib.Path(args.out) if args.out else ROOT / "build" / "runs" / deck.stem / args.corner
    out.mkdir(parents=True, exist_ok=True)

    # write the run deck
    body = deck.read_text().splitlines()
    lines = [body[0]] + header(table[args.corner], args.mismatch, args.seed)
    lines += [f".include {STDCELL}"]
    lines += [f".include {path}" for path in netlists()]
    lines += [line.replace("$ROOT", str(ROOT)) for line in body[1:]]
    (out / "run.sp").write_text(os.path.expandvars("\n".join(lines)) + "\n")
    spiceinit = pathlib.Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
    (out / ".spiceinit").write_text(spiceinit.read_text() + "set num_threads=1\n")

    # run ngspice, one thread
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print(f"run_deck: {deck.name} at {args.corner} in {out}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env,
                            capture_output=True, text=True)
    (out / "run.log").write_text(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    failed = result.returncode != 0 or any(
        word in result.stdout + result.stderr
        for word in ("Error:", "error:", "Timestep too small", "simulation(s) aborted"))
    if failed:
        sys.exit(f"run_deck: ngspice failed, see {out / 'run.log'}")


if __name__ == "__main__":
    main()
