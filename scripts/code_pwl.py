#!/usr/bin/env python3
#------------------------------------------------------------------------------
# code_pwl.py   types out PWL code sources for the tx and dc benches
#------------------------------------------------------------------------------
import argparse

TX_CODES = [0, 255, 127, 128, 0, 128, 127, 255, 64, 191, 32, 223, 16, 239, 8, 247,
            85, 170, 51, 204, 1, 254, 2, 253, 100, 155, 200, 55, 0, 255, 128, 127]


def gray_codes(count=256):
    """The codes in Gray order, so each step flips one bit."""
    return [index ^ (index >> 1) for index in range(count)]


def pwl(levels, start_ns, period_ns, edge_ns):
    points = [(0.0, levels[0])]
    previous = levels[0]
    for index, level in enumerate(levels[1:]):
        if level == previous:
            continue
        edge = start_ns + index * period_ns
        points.append((edge - edge_ns / 2, previous))
        points.append((edge + edge_ns / 2, level))
        previous = level
    return points


def source_line(name, node, points):
    words = [f"{t:.10g}n {'{vdd}' if v else '0'}" for t, v in points]
    lines = [f"{name:<5} {node:<4} 0  pwl({words[0]}"]
    for start in range(1, len(words), 4):
        lines.append("+ " + "  ".join(words[start:start + 4]))
    lines[-1] += ")"
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--start-ns", type=float, default=1000.0)
    parser.add_argument("--period-ns", type=float, default=250.0)
    parser.add_argument("--edge-ns", type=float, default=1.0)
    parser.add_argument("--gray", action="store_true", help="all 256 codes in Gray order from code 0")
    args = parser.parse_args()

    # code 0 before the first update, then the sequence
    codes = gray_codes() if args.gray else [0] + TX_CODES
    for bit in range(7, -1, -1):
        levels = [(code >> bit) & 1 for code in codes]
        print(source_line(f"Vc{bit}", f"s{bit}", pwl(levels, args.start_ns, args.period_ns, args.edge_ns)))


if __name__ == "__main__":
    main()
