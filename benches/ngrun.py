"""ngspice runs for the command testbenches, in $SIGNOFF_DIR, with the cells that signoff gives."""

import os
import re
import subprocess

ROOT = os.getcwd()
WORK = os.environ.get("SIGNOFF_DIR", ".")
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")

# the whole macro in the bench fixture, as the plain decks have it
FILTER = f"""
.include {HEADER}
.include {NETLIST}
.include {ROOT}/design/felbiquad.spice
.include {ROOT}/benches/fixture.inc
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


def value(output, name):
    """The last value printed as `name = number`."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", output, re.M)
    if not found:
        raise SystemExit(f"no {name} in the simulation's output")
    return float(found[-1])
