#!/usr/bin/env python3
"""One transconductor on the chip's own bias and dac at the code that the filter's trim search finds."""

import sys

from ngrun import FILTER, HEADER, NETLIST, ROOT, ngspice, value

# the search needs the whole filter, and the cell's dc sweeps converge only without it
SEARCH = FILTER + f"""
.include {ROOT}/benches/code.inc
.include {ROOT}/benches/trim_search.inc
.end
"""

CELL = """
.include {header}
.include {netlist}
.include {root}/benches/code.inc
.param code={code}
xdac vdd 0 vbp vbpc trim0 trim1 trim2 trim3 trim4 trim5 vtune vzero vauxd felbiquad_dac
{cell}
.end
"""

FIGURES = ("vcm_v", "vtune_v", "vaux_v", "vaux_over_vtune", "gm_us", "g3_on", "g3_off", "cubic_ratio",
           "hd3_dbc", "hd3_off_dbc", "gm_code0_us", "gm_code63_us")


def main():
    code = round(value(ngspice("search.sp", SEARCH), "trim_code"))
    cell = ""
    for name in ("gm_cell.inc", "gm_dc.inc"):
        with open(f"{ROOT}/benches/{name}") as handle:
            cell += handle.read().replace("$ROOT", ROOT)
    output = ngspice("cell.sp", CELL.format(header=HEADER, netlist=NETLIST, root=ROOT, code=code, cell=cell))
    print(f"trim_code = {code}")
    for name in FIGURES:
        print(f"{name} = {value(output, name):.6g}")


if __name__ == "__main__":
    sys.exit(main())
