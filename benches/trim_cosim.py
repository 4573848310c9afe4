#!/usr/bin/env python3
"""Production trim on the transistor filter through its own slicers: the engine runs under d_cosim, then .ac at the code it returns."""

import os
import re
import sys

from ngrun import FILTER, ROOT, ngspice, value

STOP = 2.9e-3
VDDL = float(os.environ["SIGNOFF_VDDL"])

# the chip's own slicers make the signs at vddl; the bridges only read their levels for the engine,
# and the clock is made inside the wrapper, so no clock edge sets an analog breakpoint.
# the sampler is its averaged equivalent, whose gain at the -3 db point is that of the running one
# (make sampler-check); its edges took 40% of the time points and gave the same code at tt
SEARCH = FILTER + f"""
.param fin=10k amp=1.0 ten=1 samp=0 averaged=1
asigns [in_sign out_sign] [in_digital out_digital] signs
.model signs adc_bridge in_low={VDDL / 2} in_high={VDDL / 2}
atrim [in_digital out_digital] [s5 s4 s3 s2 s1 s0 sdone sfail] engine
.model engine d_cosim simulation="ivlng" sim_args=["{ROOT}/build/trim/felbiquad_trim_cosim.vvp"]
abits [s5 s4 s3 s2 s1 s0 sdone sfail] [t5 t4 t3 t2 t1 t0 done fail] bits
.model bits dac_bridge out_low=0 out_high={VDDL} t_rise=20n t_fall=20n

* breakpoints 0.5 ns after each 20 us strobe of the wrapper, where alone the trim bits change
vstrobe strobe 0 pulse(0 1 0.5n 1n 1n 1n 20u)
rstrobe strobe 0 1meg
.control
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(done) v(fail)
tran 100n {STOP} 0 500n
rusage time tranpoints
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level find v(t$bit) at={STOP - 20e-6}
  let code = code + weight*(level gt 0.6)
  let weight = 2*weight
end
meas tran engine_done find v(done) at={STOP - 20e-6}
meas tran engine_fail find v(fail) at={STOP - 20e-6}
print code
.endc
.end
"""

CUTOFF = FILTER + """
.include {root}/benches/code.inc
.param code={code}
.include {root}/benches/cutoff.inc
.end
"""


def main():
    output = ngspice("search.sp", SEARCH)
    done, fail, code = value(output, "engine_done"), value(output, "engine_fail"), round(value(output, "code"))
    points = re.findall(r"(?:tranpoints|Transient timepoints)\s*=\s*(\S+)", output)
    seconds = re.findall(r"Total analysis time \(seconds\)\s*=\s*(\S+)", output)
    print(f"trim_code = {code}")
    for name, found in (("trim_points", points), ("trim_seconds", seconds)):
        if found:
            print(f"{name} = {found[-1]}")
    if fail > 0.6 or done < 0.6:
        raise SystemExit(f"trim_cosim.py: the engine ended with done {done:.2f} V and fail {fail:.2f} V")
    output = ngspice("cutoff.sp", CUTOFF.format(root=ROOT, code=code))
    for cutoff in re.findall(r"^\s*cutoff_hz\s*=\s*(\S+)", output, re.M):
        print(f"cutoff_hz = {float(cutoff):.1f}")


if __name__ == "__main__":
    sys.exit(main())
