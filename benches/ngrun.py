"""ngspice runs for the command testbenches, in $SIGNOFF_DIR, with the cells that signoff gives."""

import os
import re
import subprocess

ROOT = os.getcwd()
WORK = os.environ.get("SIGNOFF_DIR", ".")
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
CMOFS = os.environ.get("SIGNOFF_CMOFS", "0")

# the whole macro in the bench fixture, as the plain decks have it
FILTER = f"""
.include {HEADER}
.include {NETLIST}
.include {ROOT}/design/felbiquad.spice
.include {ROOT}/benches/fixture.inc
.param cmofs={CMOFS}
xdut vdd 0 vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_en in_sign out_sign felbiquad
"""

FAILED = re.compile(r"^\s*(Error|error:)|simulation\(s\) aborted|Timestep too small", re.M)


def ngspice(name, text):
    """Runs one deck and returns its output; a failed run ends the bench."""
    path = os.path.join(WORK, name)
    with open(path, "w") as handle:
        handle.write(f"{name}\n{text}")
    result = subprocess.run(["ngspice", "-b", path], cwd=WORK, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(path + ".log", "w") as handle:
        handle.write(output)
    if result.returncode != 0 or FAILED.search(output):
        raise SystemExit(f"{name} failed, see {path}.log")
    return result.stdout


def read(*names):
    """Deck fragments from benches/, with $ROOT put in."""
    text = ""
    for name in names:
        with open(os.path.join(ROOT, "benches", name)) as handle:
            text += handle.read().replace("$ROOT", ROOT)
    return text


def value(output, name):
    """The last value printed as `name = number`."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", output, re.M)
    if not found:
        raise SystemExit(f"no {name} in the simulation's output")
    return float(found[-1])


# the dac alone on the chip's bias, its tree outputs read at each code
DAC = """
.include {header}
.include {netlist}
.include {root}/benches/code.inc
.param code={code}
.include {root}/benches/cell_fixture.inc
xdac vdd 0 vbp vbpc trim0 trim1 trim2 trim3 trim4 trim5 vtune vzero vauxd felbiquad_dac
.control
op
let vlogic = v(vddl)
set vlogic = "$&vlogic"
{lines}
.endc
.end
"""


def dac_outputs(name, codes, extra=""):
    """vtune, vaux and vzero at each code from the dac's own trees, and the deck's output."""
    lines = []
    for code in codes:
        for pin in range(6):
            lines.append(f"alter vt{pin} dc = {'$vlogic' if code >> pin & 1 else 0}")
        lines += ["op", "let tune = v(vtune)", "let aux = v(vauxd)", "let zero = v(vzero)",
                  f"echo tree {code} $&tune $&aux $&zero"]
    output = ngspice(name, DAC.format(header=HEADER, netlist=NETLIST, root=ROOT, code=codes[0],
                                      lines="\n".join(lines) + "\n" + extra))
    found = {}
    for code, tune, aux, zero in re.findall(r"^tree\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)", output, re.M):
        found[int(code)] = (float(tune), float(aux), float(zero))
    if sorted(found) != sorted(set(codes)):
        raise SystemExit(f"{name}: tree outputs for {len(found)} codes where {len(set(codes))} were due")
    return found, output
