#!/usr/bin/env python3
"""The real-number model's parameters from block simulations at this corner, then the model against the transistors."""

import os
import re
import subprocess
import sys

import spectrum
from ngrun import FILTER, HEADER, NETLIST, ROOT, WORK, dac_outputs, ngspice, read, value

sys.path.insert(0, os.path.join(ROOT, "scripts"))
from gen_dac import CODES, node, vaux_position, vtune_position  # noqa: E402

# the whole macro: trimmed code, cutoff, node capacitance and, against the model, the thd record
FILTER_DECK = FILTER + f"""
iq1p 0 xdut.n1p dc 0 ac 0
iq1n 0 xdut.n1n dc 0 ac 0
iq2p 0 outp dc 0 ac 0
iq2n 0 outn dc 0 ac 0
.include {ROOT}/benches/code.inc
.include {ROOT}/benches/trim_search.inc
.include {ROOT}/benches/model_filter.inc
{{record}}
.end
"""

BLOCK = """
.include {header}
.include {netlist}
.include {root}/benches/code.inc
.param code={code}
{text}
.end
"""

# the cells on ideal taps, far quicker than with the dac's trees in every solution; a sweep of sel
# steps through the codes, each point starting from the last
TAPS = """
vsel sel 0 dc {code}
btap vtune 0 v = pwl(v(sel), {tune})
batap vauxd 0 v = pwl(v(sel), {aux})
vztap vzero 0 {zero}
"""

SLICER = f"""
.include {HEADER}
.include {NETLIST}
.include {ROOT}/benches/slicer_circuit.inc
.control
.include {ROOT}/benches/slicer_delay.inc
.endc
.end
"""

CELL_PEAK = 0.5
MODEL = os.environ.get("FELBIQUAD_MODEL", os.path.join(ROOT, "build/model/model_top"))


def block(name, code, text):
    return ngspice(name, BLOCK.format(header=HEADER, netlist=NETLIST, root=ROOT, code=code, text=text))


def table(output, word, count):
    """Rows of `word index a b` lines, one for each index below count."""
    found = {}
    for index, first, second in re.findall(rf"^{word}\s+(\S+)\s+(\S+)\s+(\S+)", output, re.M):
        found[round(float(index))] = (float(first), float(second))
    if sorted(found) != list(range(count)):
        raise SystemExit(f"{len(found)} {word} lines where {count} were due")
    return found


def dac_taps(code):
    """vtune and vaux of every code, and vzero, from one operating point of the dac at the trimmed code,
    since its trees carry no current."""
    def voltage(position):
        name = node(position)
        return f"v({name})" if name == "vzero" else f"v(xdac.{name})"

    lines = []
    for number in range(CODES):
        lines += [f"let tune = {voltage(vtune_position(number))}",
                  f"let aux = {voltage(vaux_position(number))}",
                  f"echo tap {number} $&tune $&aux"]
    trees, output = dac_outputs("dac.sp", (code,), "\n".join(lines))
    taps = table(output, "tap", CODES)

    # the taps are read by the generator's node names, so the trees must select exactly those
    for tap, tree, name in zip(taps[code], trees[code], ("vtune", "vaux")):
        if abs(tap - tree) > 1e-3:
            raise SystemExit(f"the dac's {name} tree gives {tree:.4f} V at code {code}, its tap {tap:.4f} V")
    return taps, trees[code][2]


def code_sweep():
    """The cell's small-signal g1 at every code's taps, vd held at 10 mV."""
    lines = ["alter vd dc = 0.01", f"dc vsel 0 {CODES - 1} 1",
             "let g = (i(voutp) - i(voutn))/0.01", "let tune = v(vtune)"]
    for number in range(CODES):
        lines += [f"let gn = g[{number}]", f"let tn = tune[{number}]", f"echo gain {number} $&gn $&tn"]
    return "\n".join(lines) + "\n.endc\n"


def pairs(values):
    return ", ".join(f"{number}, {value:.6f}" for number, value in enumerate(values))


def run_model(params, *options):
    if not os.access(MODEL, os.X_OK):
        raise SystemExit(f"no model binary at {MODEL}: run make model first")
    result = subprocess.run([MODEL, f"+params={params}", *options], cwd=WORK, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"the model failed: {result.stdout}{result.stderr}")
    return result.stdout


def main(argv):
    """The model against the transistors, or with `tuning` the model's cutoff at the end codes and the
    shape of its response at the trimmed code."""
    if argv not in ([], ["tuning"]):
        raise SystemExit("usage: model.py [tuning]")
    tuning = argv == ["tuning"]
    record = "" if tuning else f".include {ROOT}/benches/thd_record.inc"
    whole = ngspice("filter.sp", FILTER_DECK.replace("{record}", record))
    code = round(value(whole, "trim_code"))

    taps, zero = dac_taps(code)
    fixed = TAPS.format(code=code, tune=pairs(taps[number][0] for number in range(CODES)),
                        aux=pairs(taps[number][1] for number in range(CODES)), zero=f"{zero:.6f}")
    cell = block("cell.sp", code, read("gm_cell.inc") + fixed + read("model_cell.inc") + code_sweep())
    common = block("cm.sp", code, read("model_cm.inc") + fixed)
    slicer = ngspice("slicer.sp", SLICER)

    params = {"code": code}
    for name in ("c1_diff", "c1_cm", "c2_diff", "c2_cm"):
        params[name] = value(whole, name)
    for name in ("k2", "g1_cm_slope", "g_cm_in", "go", "excess_phase_deg", "noise_density"):
        params[name] = value(cell, name)

    # with the auxiliary pair cancelling the cubic term, the fifth-order term is as large at the
    # cells' swing, so the model's cubic is the one that gives the sweep's third harmonic there
    sweep = {}
    for name in ("cubic_up.txt", "cubic_down.txt"):
        inputs, columns = spectrum.load(os.path.join(WORK, name))
        sweep.update(zip(inputs, columns["idiff"]))
    params["g3"] = spectrum.describing_cubic(sweep.items(), CELL_PEAK)
    params["g_cm1"] = params["g_cm2"] = value(common, "g_cm")
    params["k2_node1"] = params["k2_node2"] = value(common, "k2_node")
    params["k4_node1"] = params["k4_node2"] = value(common, "k4_node")
    params["cm_rest1"] = params["cm_rest2"] = value(common, "cm_rest")
    for edge in ("in_rise", "in_fall", "out_rise", "out_fall"):
        params[f"delay_{edge}"] = 1e-9 * value(slicer, f"delay_{edge}_ns")
    for number, (g1, vtune) in table(cell, "gain", CODES).items():
        params[f"g1_{number}"] = g1
        params[f"vtune_{number}"] = vtune
    if not tuning:
        time, columns = spectrum.load(os.path.join(WORK, "record.txt"))
        params["thd_transistor_dbc"] = spectrum.thd_dbc(time, columns["outd"], 1000.0, periods=1)

    path = os.path.join(WORK, "params.txt")
    with open(path, "w") as handle:
        handle.write(f"# generated by benches/model.py from its block simulations at {os.path.basename(WORK)}, "
                     f"code {code}; make model-params copies it to tests/cases\n")
        for name, number in params.items():
            handle.write(f"{name} {number:.6g}\n")

    print(f"trim_code = {code}")
    if tuning:
        for end in (0, CODES - 1):
            print(f"cutoff_code{end}_hz = {value(run_model(path, '+mode=cutoff', f'+code={end}'), 'cutoff_hz'):.1f}")
        shape = run_model(path, "+mode=shape", f"+code={code}")
        print(f"q_ratio = {value(shape, 'q_ratio'):.4f}")
        print(f"peaking_db = {value(shape, 'peaking_db'):.3f}")
        return

    cutoff_transistor = value(whole, "cutoff_hz")
    cutoff_model = value(run_model(path, "+mode=cutoff", f"+code={code}"), "cutoff_hz")
    thd_transistor = params["thd_transistor_dbc"]
    thd_model = value(run_model(path, "+mode=thd", "+amp=1.0"), "thd_dbc")
    print(f"cutoff_transistor_hz = {cutoff_transistor:.2f}")
    print(f"cutoff_model_hz = {cutoff_model:.2f}")
    print(f"cutoff_error_pct = {100 * abs(cutoff_model - cutoff_transistor) / cutoff_transistor:.3f}")
    print(f"thd_transistor_dbc = {thd_transistor:.2f}")
    print(f"thd_model_dbc = {thd_model:.2f}")
    print(f"thd_error_db = {abs(thd_model - thd_transistor):.2f}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
