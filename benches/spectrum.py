#!/usr/bin/env python3
"""Tone amplitudes of ngspice wrdata records, over a whole number of periods at the record's end."""

import math
import os
import sys


def load(path):
    """Time and the named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty record")
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        rows.append([float(word) for word in words])
    if len(rows) < 16:
        raise ValueError(f"{path}: only {len(rows)} samples")
    time = [row[0] for row in rows]
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names) if index > 0}
    return time, columns



def describing_cubic(sweep, amplitude, points=720):
    """The cubic coefficient that gives a static transfer's third harmonic at one amplitude.

    sweep is (x, i) pairs of a dc sweep that covers -amplitude to amplitude. i(A cos t) has a cos 3t
    term b3 = (2/pi) int_0^pi i(A cos t) cos 3t dt, and g3 x^3 alone gives b3 = g3 A^3 / 4.
    """
    if amplitude <= 0:
        raise ValueError(f"amplitude {amplitude} is not positive")
    pairs = sorted(sweep)
    xs = [x for x, _ in pairs]
    if len(xs) < 8 or len(set(xs)) != len(xs):
        raise ValueError("the sweep needs at least 8 distinct points")
    if xs[0] > -amplitude + 1e-9 or xs[-1] < amplitude - 1e-9:
        raise ValueError(f"the sweep covers {xs[0]:g} to {xs[-1]:g}, not +-{amplitude:g}")
    total = 0.0
    below = 0
    for step in range(points):
        angle = math.pi * (step + 0.5) / points
        x = amplitude * math.cos(angle)
        while below < len(xs) - 2 and xs[below + 1] < x:
            below += 1
        while below > 0 and xs[below] > x:
            below -= 1
        (x0, i0), (x1, i1) = pairs[below], pairs[below + 1]
        total += (i0 + (i1 - i0) * (x - x0) / (x1 - x0)) * math.cos(3 * angle)
    return 4 * (2 * total / points) / amplitude ** 3

def window(time, frequency, periods):
    """Index range of the last whole periods, on a uniform time grid."""
    step = (time[-1] - time[0]) / (len(time) - 1)
    if any(abs(time[index + 1] - time[index] - step) > 1e-3 * step for index in range(len(time) - 1)):
        raise ValueError("the record is not on a uniform time grid (linearize it)")
    count = round(periods / frequency / step)
    if count > len(time) - 1 or count < 8:
        raise ValueError(f"the record is shorter than {periods} periods of {frequency} Hz")
    if abs(count * step * frequency - periods) > 1e-3:
        raise ValueError(f"{periods} periods of {frequency} Hz are no whole number of time steps")
    return len(time) - count, len(time)


def amplitude(time, values, frequency, harmonic=1, periods=2):
    """Peak amplitude of one harmonic, rectangular window over whole periods."""
    start, stop = window(time, frequency, periods)
    omega = 2 * math.pi * frequency * harmonic
    real = sum(values[index] * math.cos(omega * time[index]) for index in range(start, stop))
    imag = sum(values[index] * math.sin(omega * time[index]) for index in range(start, stop))
    return 2 * math.hypot(real, imag) / (stop - start)


def thd_dbc(time, values, frequency, highest=9, periods=2):
    """Total harmonic distortion from harmonics 2 to highest, in dB against the fundamental."""
    fundamental = amplitude(time, values, frequency, 1, periods)
    if fundamental <= 0:
        raise ValueError("no fundamental")
    power = sum(amplitude(time, values, frequency, order, periods) ** 2 for order in range(2, highest + 1))
    return 10 * math.log10(max(power, 1e-30) / fundamental ** 2)


def gain_db(time, columns, frequency, periods=2):
    """Gain of column outd against ind at one frequency, in dB."""
    return 20 * math.log10(amplitude(time, columns["outd"], frequency, 1, periods)
                           / amplitude(time, columns["ind"], frequency, 1, periods))


def dbc(value, reference):
    return 20 * math.log10(max(value, 1e-30) / reference)


def main(argv):
    """thd RECORD FREQUENCY: thd_dbc, hd2_dbc, hd3_dbc of column outd, and the cm ripple of cm1 and cm2 at twice FREQUENCY.
    gain RECORD FREQUENCY NAME: NAME_db, the tone of outd against ind.
    function PASSBAND LOW STOPBAND HIGH: gain_db at LOW and atten_db, the gain at LOW less the gain at HIGH.
    --periods N: the window, the last N whole periods of each record (2 if not given)."""
    periods = 2
    if "--periods" in argv:
        at = argv.index("--periods")
        try:
            periods = int(argv[at + 1])
        except (IndexError, ValueError):
            raise SystemExit("spectrum.py: --periods needs a whole number")
        if periods < 1:
            raise SystemExit("spectrum.py: --periods needs at least one period")
        argv = argv[:at] + argv[at + 2:]
    if len(argv) < 3:
        raise SystemExit("usage: spectrum.py thd|gain|function RECORD FREQUENCY [NAME | RECORD FREQUENCY] [--periods N]")
    mode, path, frequency = argv[0], os.path.join(os.environ.get("SIGNOFF_DIR", "."), argv[1]), float(argv[2])
    time, columns = load(path)
    missing = [name for name in ("outd", "ind") if name not in columns]
    if missing:
        raise SystemExit(f"{path}: no column {', '.join(missing)}")
    out = columns["outd"]
    if mode == "thd":
        fundamental = amplitude(time, out, frequency, 1, periods)
        print(f"thd_dbc = {thd_dbc(time, out, frequency, periods=periods):.3f}")
        for order in (2, 3):
            print(f"hd{order}_dbc = {dbc(amplitude(time, out, frequency, order, periods), fundamental):.3f}")
        for name in ("cm1", "cm2"):
            if name in columns:
                print(f"{name}_ripple_mv = {1e3 * amplitude(time, columns[name], frequency, 2, periods):.4f}")
    elif mode == "function" and len(argv) == 5:
        passband = gain_db(time, columns, frequency, periods)
        stop_time, stop_columns = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), argv[3]))
        stopband = gain_db(stop_time, stop_columns, float(argv[4]), periods)
        print(f"gain_db = {passband:.4f}")
        print(f"atten_db = {passband - stopband:.4f}")
    elif mode == "gain" and len(argv) == 4:
        print(f"{argv[3]}_db = {gain_db(time, columns, frequency, periods):.4f}")
    else:
        raise SystemExit(f"unknown mode {mode}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError) as error:
        raise SystemExit(f"spectrum.py: {error}")
