#!/usr/bin/env python3
"""One transconductor on the chip's own bias and dac at the code that the filter's trim search finds."""

import sys

from ngrun import FILTER, HEADER, NETLIST, ROOT, dac_outputs, ngspice, read, value

# the search needs the whole filter, and the cell's dc sweeps converge only without it
SEARCH = FILTER + f"""
.include {ROOT}/benches/code.inc
.include {ROOT}/benches/trim_search.inc
.end
"""

# the cell on ideal sources at the dac's outputs, since the dac's trees slow every solution
CELL = """
.include {header}
.include {netlist}
.include {root}/benches/code.inc
.param code={code}
vtap vtune 0 {tune}
vatap vauxd 0 {aux}
vztap vzero 0 {zero}
.control
set tune0 = {tune0}
set aux0 = {aux0}
set tune63 = {tune63}
set aux63 = {aux63}
.endc
{cell}
.end
"""

FIGURES = ("vcm_v", "vtune_v", "vaux_v", "vaux_over_vtune", "gm_us", "g3_on", "g3_off", "cubic_ratio",
           "hd3_dbc", "hd3_off_dbc", "gm_code0_us", "gm_code63_us")


def main():
    code = round(value(ngspice("search.sp", SEARCH), "trim_code"))
    cell = read("gm_cell.inc", "gm_dc.inc")
    trees, _ = dac_outputs("dac.sp", (code, 0, 63))
    tune, aux, zero = trees[code]
    output = ngspice("cell.sp", CELL.format(header=HEADER, netlist=NETLIST, root=ROOT, code=code, cell=cell, tune=tune,
                                            aux=aux, zero=zero, tune0=trees[0][0], aux0=trees[0][1],
                                            tune63=trees[63][0], aux63=trees[63][1]))
    print(f"trim_code = {code}")
    for name in FIGURES:
        print(f"{name} = {value(output, name):.6g}")


if __name__ == "__main__":
    sys.exit(main())
