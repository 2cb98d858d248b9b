#!/usr/bin/env python3
"""Type out the logic stimulus of a bench that writes codes through UPDATE."""

import argparse

EDGE = 1e-9


def bit_waveform(bit, codes, start, window):
    """PWL points of one D line, changing only where its bit does."""
    points = [(0.0, 0)]
    level = 0
    for index, code in enumerate(codes):
        new = (code >> bit) & 1
        if new != level:
            time = start + index * window
            points += [(time, level), (time + EDGE, new)]
            level = new
    return points


def pwl(points):
    return " ".join(f"{time * 1e9:.1f}n {'{vddd}' if level else 0}" for time, level in points)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", required=True, help="comma-separated codes, one a window")
    parser.add_argument("--start-us", type=float, required=True, help="first window")
    parser.add_argument("--window-us", type=float, required=True)
    parser.add_argument("--reset-us", type=float, required=True, help="RST_N rises here")
    parser.add_argument("--pin", type=float, help="hold the IOUT pin here: the load source steps by code x 0.1 mV")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    codes = [int(code) for code in args.codes.split(",")]
    start, window = args.start_us * 1e-6, args.window_us * 1e-6
    lines = [f"* logic stimulus, written by benches/code_stimulus.py --codes {args.codes} "
             f"--start-us {args.start_us:g} --window-us {args.window_us:g} --reset-us {args.reset_us:g}"
             + (f" --pin {args.pin:g}" if args.pin is not None else ""),
             "* D changes at each window start, UPDATE rises 0.2 us later"]

    # write the code lines
    for bit in range(10):
        lines.append(f"Vd{bit} d{bit}_drive 0 PWL({pwl(bit_waveform(bit, codes, start, window))})")
        lines.append(f"Rd{bit} d{bit}_drive D{bit} 1k")

    # strobe and reset
    rise = start + 0.2e-6
    lines.append(f"Vupdate update_drive 0 PULSE(0 {{vddd}} {rise * 1e9:.1f}n 1n 1n 0.5u {window * 1e9:.1f}n)")
    lines.append("Rupdate update_drive UPDATE 1k")
    reset = args.reset_us * 1e-6
    lines.append(f"Vreset reset_drive 0 PWL(0 0 {reset * 1e9:.1f}n 0 {(reset + EDGE) * 1e9:.1f}n {{vddd}})")
    lines.append("Rreset reset_drive RST_N 1k")

    # load source behind the 1 kOhm, stepped so that the pin sits at --pin
    if args.pin is not None:
        points = [(0.0, args.pin)]
        for index, code in enumerate(codes):
            time = start + index * window + 0.2e-6
            points += [(time, points[-1][1]), (time + EDGE, args.pin + code * 100e-9 * 1e3)]
        text = " ".join(f"{time * 1e9:.1f}n {level:.5f}" for time, level in points)
        lines.append(f"Vload load_drive 0 PWL({text})")

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"code_stimulus: {len(codes)} codes into {args.output}")


if __name__ == "__main__":
    main()
