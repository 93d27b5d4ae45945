"""The tester's full-scale trim procedure.

The part is measured at code 255, 27 C and 1.80 V. From the reading at trim code 16 we pick the
code whose nominal tap ratio (1.25 % a code) lands nearest 10 uA, measure it, and step one code
toward 10 uA while that lowers the error, with four measurements at most. The best code is kept
and its error reported. Run under signoff, each measurement is an ngspice run of this corner's
netlist; the procedure itself only sees currents.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

TARGET = 10e-6
RATIO = 1.0125
CODES = range(32)
CENTRE = 16
MEASUREMENTS = 4
TRIM_TEMP = 27.0
TRIM_VDD = 1.80
# a reading outside this span of the target cannot come from a working part
PLAUSIBLE = (0.5 * TARGET, 2.0 * TARGET)


class TrimError(Exception):
    pass


def checked(current, code):
    if not isinstance(current, float) or not math.isfinite(current):
        raise TrimError(f"measurement at trim code {code} is not a number: {current!r}")
    if not PLAUSIBLE[0] <= current <= PLAUSIBLE[1]:
        raise TrimError(f"measurement at trim code {code} is out of range: {current:.4g} A")
    return current


def nominal_code(centre_current):
    # half a step rounds up, as floor(x + 0.5) does in the benches' copy of this rule
    code = CENTRE + math.floor(math.log(TARGET / centre_current) / math.log(RATIO) + 0.5)
    return min(max(code, CODES[0]), CODES[-1])


def choose(measure):
    """Runs the procedure on measure(code) -> amperes; returns (code, current, readings).

    measure(code) sets the trim pins and reads the full scale once the output has settled.
    """
    readings = {}

    def read(code):
        readings[code] = checked(measure(code), code)
        return readings[code]

    centre = read(CENTRE)
    best = nominal_code(centre)
    best_current = readings[best] if best in readings else read(best)
    direction = 1 if best_current < TARGET else -1
    while len(readings) < MEASUREMENTS:
        step = best + direction
        if step not in CODES:
            break
        current = readings[step] if step in readings else read(step)
        if abs(current - TARGET) >= abs(best_current - TARGET):
            break
        best, best_current = step, current
    return best, best_current, readings


# measurements in ngspice under signoff

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

DECK = """trim measurement: code 255, trim code {code}
.include {header}
.include {netlist}
.include benches/harness.inc
VD7 d7_s vdd_n 0
VD6 d6_s vdd_n 0
VD5 d5_s vdd_n 0
VD4 d4_s vdd_n 0
VD3 d3_s vdd_n 0
VD2 d2_s vdd_n 0
VD1 d1_s vdd_n 0
VD0 d0_s vdd_n 0
.control
alterparam tcode = {code}
alterparam trimming = {trimming}
reset
{temperature}
op
let iout_a = -i(vload)
echo "iout_a = $&iout_a"
.endc
.end
"""


class Simulator:
    """One ngspice run a measurement, in the run folder that signoff gives."""

    def __init__(self, environ=os.environ, root=None):
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise TrimError(f"{missing.args[0]} is not set: run this under signoff") from None
        self.root = Path(root or Path.cwd()).resolve()
        self.runs = 0
        (self.folder / ".spiceinit").write_text(SPICEINIT.format(root=self.root))

    def current(self, code, trimming):
        self.runs += 1
        name = f"measure_{self.runs}"
        temperature = f"option temp = {TRIM_TEMP}" if trimming else ""
        deck = DECK.format(code=code, header=self.header, netlist=self.netlist,
                           trimming=1 if trimming else 0, temperature=temperature)
        (self.folder / f"{name}.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                             capture_output=True, text=True, timeout=600)
        (self.folder / f"{name}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise TrimError(f"ngspice failed on {name}.sp (exit {run.returncode})")
        return parse_current(run.stdout, name)


def parse_current(text, name="run"):
    values = [line.split("=", 1)[1].strip() for line in text.splitlines()
              if line.startswith("iout_a =")]
    if len(values) != 1:
        raise TrimError(f"{name}: expected one iout_a line, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise TrimError(f"{name}: iout_a is not a number: {values[0]!r}") from None


def main():
    try:
        simulator = Simulator()
        code, current, readings = choose(lambda c: simulator.current(c, trimming=True))
        here = checked(simulator.current(code, trimming=False), code)
    except TrimError as error:
        print(f"trim: {error}; no trim code chosen", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"fs_trimmed_ua = {current * 1e6:.6g}")
    print(f"fs_err_pct = {100 * (current - TARGET) / TARGET:.6g}")
    print(f"fs_here_ua = {here * 1e6:.6g}")
    print(f"fs_drift_pct = {100 * (here - current) / current:.6g}")
    print(f"trim_measurements = {len(readings)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
