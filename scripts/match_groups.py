#!/usr/bin/env python3
"""Mismatch samples rerun with mismatch left on in one device group at a time.

Reads the decks that `signoff sim signoff/felbiquad.toml BENCH --corner CORNER --samples N` wrote and
reruns each once per group with mm_ok=0 on every device outside the group. thd holds each sample at the
code its own search found and prints THD, HD2 and the node 1 ripple; trim_ac searches again and prints
the cutoff with the sampler tracking and holding.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import spectrum  # noqa: E402

OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
INIT = "set num_threads=1\nset ng_nomodcheck\n" + "".join(
    f"osdi {OSDI}/{name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))

DEVICE = re.compile(r"^(x\S+)\s.*\b(sg13_hv_nmos|sg13_hv_pmos|rppd|cap_cmim)\b", re.I)

# (subcircuit, instance prefixes)
GROUPS = {
    "gm_main_nmos": ("felbiquad_gm", ["xmainn"]),
    "gm_main_pmos": ("felbiquad_gm", ["xmainp"]),
    "gm_source_res": ("felbiquad_gm", ["xdeg"]),
    "gm_aux": ("felbiquad_gm", ["xaux"]),
    "gm_pmos_mirror": ("felbiquad_gm", ["xdiode", "xslave"]),
    "gm_pmos_cascode": ("felbiquad_gm", ["xscas"]),
    "gm_nmos_mirror": ("felbiquad_gm", ["xndiode", "xnslave"]),
    "gm_nmos_cascode": ("felbiquad_gm", ["xnscas"]),
    "gm_cm_trim": ("felbiquad_gm", ["xfix", "xtrim"]),
    "gm_cm_trim_cascode": ("felbiquad_gm", ["xfcas", "xtcas"]),
    "cmfb_tails": ("felbiquad_cmfb", ["xta ", "xtb "]),
    "cmfb_tail_cascode": ("felbiquad_cmfb", ["xtac", "xtbc"]),
    "cmfb_pairs": ("felbiquad_cmfb", ["xa1", "xa2", "xb1", "xb2"]),
    "cmfb_mirror": ("felbiquad_cmfb", ["xpd ", "xps ", "xpx", "xnd "]),
    "cmfb_mirror_cascode": ("felbiquad_cmfb", ["xpdc", "xpsc", "xndc"]),
    "bias": ("felbiquad_bias", [""]),
    "dac": ("felbiquad_dac", [""]),
    "capacitors": ("felbiquad_core", ["xc1", "xc2"]),
    "sampler": ("adc_side", [""]),
}


def masked(text, group):
    """The deck with mm_ok=0 on every device outside the group; 'a+b' keeps both, 'all' changes nothing."""
    keep = [GROUPS.get(name, (None, [])) for name in group.split("+")]
    cell = None
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = None
        match = DEVICE.match(line)
        if match and group != "all":
            # a prefix that ends in a space names one instance exactly
            inside = any(cell == keep_cell and any((match.group(1) + " ").startswith(prefix) for prefix in prefixes)
                         for keep_cell, prefixes in keep)
            if not inside:
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def fixed_code(deck, code):
    """Replace the code search with the code that the full sample found."""
    start = deck.index(".control\nset tcorner")
    stop = deck.index(".endc", start) + len(".endc")
    return deck[:start] + f".control\nalterparam code={code}\nreset\n.endc" + deck[stop:]


def run(bench, folder, group, work):
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(folder, "run.sp")) as handle:
        deck = handle.read()
    with open(os.path.join(folder, "cells.spice")) as handle:
        cells = handle.read()
    with open(os.path.join(folder, "run.log")) as handle:
        code = re.findall(r"^trim_code = (\d+)", handle.read(), re.M)[-1]
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(INIT)
    with open(os.path.join(work, "cells.spice"), "w") as handle:
        handle.write(masked(cells, group))
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.write(masked(fixed_code(deck, code) if bench == "thd" else deck, group))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if bench == "trim_ac":
        cutoffs = re.findall(r"^cutoff_hz\s*=\s*(\S+)", result.stdout, re.M)
        exact = re.findall(r"^exact_cutoff_hz\s*=\s*(\S+)", result.stdout, re.M)
        if len(cutoffs) != 2 or len(exact) != 2:
            raise RuntimeError(f"{work}: {len(cutoffs)} cutoffs and {len(exact)} exact cutoffs in the log")
        return float(cutoffs[0]), float(cutoffs[1]), float(exact[0])
    time, columns = spectrum.load(os.path.join(work, "record.txt"))
    out = columns["outd"]
    fundamental = spectrum.amplitude(time, out, 1000)
    return (spectrum.thd_dbc(time, out, 1000),
            spectrum.dbc(spectrum.amplitude(time, out, 1000, 2), fundamental),
            1e3 * spectrum.amplitude(time, columns["cm1"], 1000, 2))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["thd", "trim_ac"])
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--samples", default="1,4,5")
    parser.add_argument("--groups", default=",".join(["all"] + list(GROUPS)))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    source = os.path.join("build", "signoff", f"felbiquad.sim.{args.bench}", "spec", args.bench)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for group in args.groups.split(","):
            for sample in args.samples.split(","):
                folder = os.path.join(source, f"{args.corner}_sample_{sample}")
                work = os.path.join("build", "match_groups", args.bench, args.corner, sample, group)
                jobs[(group, sample)] = pool.submit(run, args.bench, folder, group, work)
    if args.bench == "thd":
        print("| group | sample | thd dBc | hd2 dBc | node 1 ripple mV |")
        print("|---|---|---|---|---|")
        for (group, sample), job in jobs.items():
            thd, hd2, ripple = job.result()
            print(f"| {group} | {sample} | {thd:.1f} | {hd2:.1f} | {ripple:.2f} |")
    else:
        print("| group | sample | cutoff tracking Hz | cutoff holding Hz | without code steps Hz |")
        print("|---|---|---|---|---|")
        for (group, sample), job in jobs.items():
            tracking, holding, exact = job.result()
            print(f"| {group} | {sample} | {tracking:.0f} | {holding:.0f} | {exact:.0f} |")


if __name__ == "__main__":
    main()
