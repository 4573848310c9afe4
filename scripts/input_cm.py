#!/usr/bin/env python3
"""Passband gain and THD against the input common-mode offset, from the logs of signoff sim --at cmofs=..."""

import argparse
import re
import sys

# the locked function_typical gain limits and the thd row's limit
GAIN_MIN_DB = -0.5
GAIN_MAX_DB = 0.5
THD_MAX_DBC = -40.0

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}
LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+) cmofs=(?P<offset>\S+): (?P<figures>.*)$")


def volts(word):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([mun]?)", word)
    if not found:
        raise ValueError(f"offset {word!r} is no number")
    return float(found.group(1)) * SCALE[found.group(2)]


def figures(path, bench, names):
    """Offset in volts against the figures NAMES that BENCH printed at that offset."""
    with open(path) as handle:
        text = handle.read()
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        offset = volts(match["offset"])
        if offset in found:
            raise ValueError(f"{path}: {bench} ran twice at cmofs={match['offset']}")
        values = dict(word.split("=", 1) for word in match["figures"].split(", ") if "=" in word)
        found[offset] = {}
        for name in names:
            if name not in values:
                raise ValueError(f"{path}: {bench} at cmofs={match['offset']} printed no {name}: {match['figures']}")
            try:
                found[offset][name] = float(values[name])
            except ValueError:
                raise ValueError(f"{path}: {bench} at cmofs={match['offset']} gave {name}={values[name]}") from None
    if not found:
        raise ValueError(f"{path}: no {bench} run at any cmofs")
    return found


def within(function, thd):
    """Offsets, low to high, each with its gain error against zero offset and whether both limits hold."""
    if set(function) != set(thd):
        raise ValueError(f"function and thd were run at different offsets: {sorted(function)} and {sorted(thd)}")
    if 0.0 not in function:
        raise ValueError("no run at zero offset")
    rows = []
    for offset in sorted(function):
        gain = function[offset]["gain_db"]
        good = GAIN_MIN_DB <= gain <= GAIN_MAX_DB and thd[offset]["thd_dbc"] <= THD_MAX_DBC
        rows.append((offset, gain - function[0.0]["gain_db"], good))
    return rows


def span(rows):
    """The run of passing offsets around zero, as (low, high); None where zero fails."""
    offsets = [offset for offset, _, _ in rows]
    passing = {offset for offset, _, good in rows if good}
    if 0.0 not in passing:
        return None
    low = high = offsets.index(0.0)
    while low > 0 and offsets[low - 1] in passing:
        low -= 1
    while high < len(offsets) - 1 and offsets[high + 1] in passing:
        high += 1
    return offsets[low], offsets[high]


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("function_log")
    parser.add_argument("thd_log")
    parser.add_argument("--offsets", help="the offsets that must all be there, with commas between them (-25m,0,25m)")
    args = parser.parse_args(argv)
    function = figures(args.function_log, "function", ("trim_code", "gain_db"))
    thd = figures(args.thd_log, "thd", ("thd_dbc",))
    if args.offsets:
        missing = sorted({volts(word) for word in args.offsets.split(",")} - (set(function) & set(thd)))
        if missing:
            raise ValueError(f"no run at cmofs {', '.join(f'{1e3 * offset:g} mV' for offset in missing)}")
    rows = within(function, thd)

    print(f"{'cmofs_mv':>9} {'code':>5} {'gain_db':>9} {'error_db':>9} {'thd_dbc':>9}  within")
    for offset, error, good in rows:
        code = round(function[offset]["trim_code"])
        print(f"{1e3 * offset:9.1f} {code:5d} {function[offset]['gain_db']:9.4f} {error:9.4f} "
              f"{thd[offset]['thd_dbc']:9.2f}  {'yes' if good else 'no'}")

    edges = span(rows)
    if edges is None:
        raise ValueError(f"zero offset misses a limit: gain {function[0.0]['gain_db']} dB, THD {thd[0.0]['thd_dbc']} dBc")
    for edge, end in zip(edges, (rows[0][0], rows[-1][0])):
        if edge == end:
            print(f"note: the range reaches the end of the sweep at {1e3 * edge:g} mV, so its end lies further out")
    print(f"range_low_mv = {1e3 * edges[0]:.1f}")
    print(f"range_high_mv = {1e3 * edges[1]:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError) as error:
        raise SystemExit(f"input_cm.py: {error}")
