#!/usr/bin/env python3
"""Tester waveforms for the test register: pwl lines of tck, tdi and tld."""

import sys


def waveforms(loads, high="{vddd}"):
    """Shift each frame in at 100 ns a bit, then load it, from its start time in us."""
    tck, tdi, tld = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)]
    for start_us, frame in loads:
        start = start_us * 1000.0
        for index, bit in enumerate(frame):
            edge = start + 100 * index
            tdi += [(edge - 50, tdi[-1][1]), (edge - 48, high if bit == "1" else 0)]
            tck += [(edge, 0), (edge + 2, high), (edge + 50, high), (edge + 52, 0)]
        edge = start + 100 * len(frame)
        tld += [(edge - 50, 0), (edge - 48, high), (edge + 50, high), (edge + 52, 0)]
        tdi += [(edge - 50, tdi[-1][1]), (edge - 48, 0)]
        tck += [(edge, 0), (edge + 2, high), (edge + 50, high), (edge + 52, 0)]
    return tck, tdi, tld


def pwl_line(name, node, points, width=100):
    """One pwl source, wrapped into continuation lines."""
    words = [f"{time:.1f}n {level}" for time, level in points]
    lines, line = [], f"{name} {node} 0 pwl("
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def main(args):
    loads = []
    for item in args:
        frame, start = item.split("@")
        loads.append((float(start), frame))
    tck, tdi, tld = waveforms(loads)
    print(pwl_line("vtck", "tck_src", tck))
    print(pwl_line("vtdi", "tdi_src", tdi))
    print(pwl_line("vtld", "tld_src", tld))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: tester_pwl.py FRAME@START_US ...")
    main(sys.argv[1:])
