#!/usr/bin/env python3
"""Time of every ngspice run of a signoff run, from its command file to the end of its log."""

import argparse
import glob
import os
import sys


def runs(root):
    """(bench, corner, seconds) of every deck or command run under root/<config>.../spec/<bench>/<corner>/."""
    found = []
    commands = []
    for name in ("run", "command"):
        commands += glob.glob(os.path.join(root, "*", "spec", "*", "*", f"{name}.log.cmd"))
    for command in sorted(commands):
        folder = os.path.dirname(command)
        log = command[:-len(".cmd")]
        if not os.path.exists(log):
            raise ValueError(f"{folder}: {os.path.basename(command)} without its log")
        seconds = os.path.getmtime(log) - os.path.getmtime(command)
        if seconds < 0:
            raise ValueError(f"{folder}: the log is older than its command")
        bench = os.path.basename(os.path.dirname(folder))
        found.append((bench, os.path.basename(folder), seconds))
    if not found:
        raise ValueError(f"{root}: no runs")
    return found


def table(found):
    """Rows of bench, runs, total and longest minutes, longest total first."""
    benches = {}
    for bench, corner, seconds in found:
        entry = benches.setdefault(bench, [0, 0.0, 0.0, ""])
        entry[0] += 1
        entry[1] += seconds
        if seconds > entry[2]:
            entry[2], entry[3] = seconds, corner
    rows = sorted(benches.items(), key=lambda item: -item[1][1])
    return [(bench, count, total / 60, longest / 60, corner) for bench, (count, total, longest, corner) in rows]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("root", nargs="?", default="build/signoff")
    args = parser.parse_args()
    try:
        rows = table(runs(args.root))
    except ValueError as error:
        sys.exit(f"run_times.py: {error}")
    print("| bench | runs | minutes, all runs | longest run, minutes | longest at |")
    print("|---|---|---|---|---|")
    for bench, count, total, longest, corner in rows:
        print(f"| {bench} | {count} | {total:.1f} | {longest:.1f} | {corner} |")
    print(f"| all | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows):.1f} | | |")


if __name__ == "__main__":
    main()
