"""The Verilog-A model against the transistors of the same part.

Run under signoff as the model bench: the transistor deck trims the part as the tester does, takes
the code-0 current, each bit's current and the output conductance at full scale from operating
points with the output on the 50 kOhm load line, and sweeps all 256 codes. The model, given those
parameters, is swept the same way in a second deck, and the two INLs are compared code by code.
The same sweep checks the linearity bench's sum of the code-0 and single-bit currents. With
--no-sweep the transistors give only their points, and the model's own DNL and INL are printed.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from apaphasedac import measure, trim

BITS = measure.BITS
RLOAD = 50e3
VLOAD = 1.0
LSB_VOLTS = RLOAD * measure.FULL_SCALE / measure.CODES
# two output levels at code 255 for the output conductance; a sink draws more at the higher one
GOUT_VOLTS = (0.5, 0.6)
OSDI = Path("build/model/apaphasedac.osdi")


class ModelError(Exception):
    pass


def code_of(source):
    """B-source text: the code that the forced output stands for, or 255 while held."""
    held = "({trimming}+{hold})"
    return f"({held}*255+(1-{held})*floor(({VLOAD}-v({source}))/{LSB_VOLTS:.12g}+0.5))"


def code_sources(source, supply):
    code = code_of(source)
    return "\n".join(
        f"BD{bit} d{bit}_s 0 V = {supply}*(floor({code}/{2**bit})-2*floor({code}/{2**(bit + 1)}))"
        for bit in reversed(range(BITS)))


def bit_volts(bit):
    return VLOAD - LSB_VOLTS * 2**bit


TRANSISTOR_DECK = """model bench, transistors: bit currents and the 256-code sweep
.include {header}
.include {netlist}
.include benches/harness.inc
.param hold=0

* code from the forced output; the trim search holds code 255 through trimming
{sources}

.include benches/production_trim.inc
.control
alterparam rload = 1m
reset
op
.endc
.include benches/guess_here.inc
.control
reset
{points}
alterparam hold = 1
reset
{gout_points}
{sweep}.endc
.end
"""

SWEEP = """alterparam hold = 0
reset
dc Vload {vload} {vlast:.12g} -{lsb:.12g}
let iout_a = -i(vload)
wrdata transistors.dat iout_a
"""

POINT = """alter vload dc = {volts:.12g}
op
let {name} = -i(vload)
print {name} >> points.txt"""

MODEL_DECK = """model bench, Verilog-A model: the 256-code sweep
.param vsup={vdd} hold=0 trimming=0
Vsup vdd_n 0 {vdd}
Vref vref_s 0 0.4
Rref vref_s vref 1k
{trim}
Vload iout 0 {vload}
{sources}
{data}
Ndut vdd_n 0 vref iout vdd_n d7 d6 d5 d4 d3 d2 d1 d0 t4 t3 t2 t1 t0 dacmodel
.model dacmodel apaphasedac {parameters}
.control
dc Vload {vload} {vlast:.12g} -{lsb:.12g}
let iout_a = -i(vload)
wrdata model.dat iout_a
.endc
.end
"""


def transistor_deck(header, netlist, sweep=True):
    points = [POINT.format(volts=VLOAD, name="code0")]
    points += [POINT.format(volts=bit_volts(bit), name=f"bit{bit}") for bit in range(BITS)]
    gout_points = [POINT.format(volts=volts, name=f"full{index}")
                   for index, volts in enumerate(GOUT_VOLTS)]
    vlast = VLOAD - (measure.CODES + 0.5) * LSB_VOLTS
    return TRANSISTOR_DECK.format(
        header=header, netlist=netlist, sources=code_sources("load_s", "{vsup}"),
        points="\n".join(points), gout_points="\n".join(gout_points),
        sweep=SWEEP.format(vload=VLOAD, vlast=vlast, lsb=LSB_VOLTS) if sweep else "")


def model_deck(vdd, trim_code, parameters):
    trim_lines = "\n".join(
        f"VT{bit} t{bit} 0 {vdd * ((trim_code >> bit) & 1)}" for bit in reversed(range(5)))
    data = "\n".join(f"RD{bit} d{bit}_s d{bit} 1k" for bit in reversed(range(BITS)))
    text = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    return MODEL_DECK.format(
        vdd=vdd, trim=trim_lines, sources=code_sources("iout", "{vsup}"), data=data,
        parameters=text, vload=VLOAD, vlast=VLOAD - (measure.CODES + 0.5) * LSB_VOLTS, lsb=LSB_VOLTS)


POINT_NAMES = ("code0", "full0", "full1") + tuple(f"bit{bit}" for bit in range(BITS))


def read_points(path):
    """The operating points that the transistor deck appended: {name: current in A}."""
    return measure.read_points(path, POINT_NAMES)


def parameters(points):
    """Model parameters of one part from its operating points (A, at the load-line voltages).

    Each bit was read with the output at its own code's point on the load line; the model takes
    the bit currents at VLOAD, so the output conductance's share is taken out first.
    """
    izero = points["code0"]
    gout = (points["full1"] - points["full0"]) / (GOUT_VOLTS[1] - GOUT_VOLTS[0])
    if not gout >= 0:
        raise ModelError(f"the output conductance at full scale is negative: {gout:.4g} S")
    raw = [points[f"bit{bit}"] - izero for bit in range(BITS)]
    currents = list(raw)
    for _ in range(3):
        relative = gout / sum(currents)
        currents = [value / (1 + relative * (bit_volts(bit) - VLOAD))
                    for bit, value in enumerate(raw)]
    for bit, value in enumerate(currents):
        if not value > 0:
            raise ModelError(f"bit {bit} adds no current to code 0: {value:.4g} A")
    values = {f"ibit{bit}": value for bit, value in enumerate(currents)}
    values.update(izero=izero, gout=gout, vout_nom=VLOAD)
    return values


def compare(transistors, model):
    """Figures of the two sweeps: (largest |INL difference|, model INL, model DNL, transistor INL, DNL)."""
    dnl_t, inl_t = measure.linearity(transistors)
    dnl_m, inl_m = measure.linearity(model)
    difference = measure.worst([m - t for m, t in zip(inl_m, inl_t)])
    return {
        "inl_diff_lsb": abs(difference),
        "inl_model_lsb": abs(measure.worst(inl_m)),
        "dnl_model_lsb": abs(measure.worst(dnl_m)),
        "inl_transistors_lsb": abs(measure.worst(inl_t)),
        "dnl_transistors_lsb": abs(measure.worst(dnl_t)),
    }


def superposition(points, swept):
    """The linearity rows' sum of code 0 and each bit alone against the 256-code sweep (LSB)."""
    summed = measure.superposed(points["code0"], [points[f"bit{bit}"] for bit in range(BITS)])
    inl, dnl = measure.superposition_error(swept, summed)
    dnl_sum, inl_sum = measure.linearity(summed)
    return {
        "superposition_lsb": max(inl, dnl),
        "superposition_inl_lsb": inl,
        "superposition_dnl_lsb": dnl,
        "inl_sum_lsb": abs(measure.worst(inl_sum)),
        "dnl_sum_lsb": abs(measure.worst(dnl_sum)),
    }


def read_sweep(path):
    volts, (currents,) = measure.read_wrdata(path, 1)
    measure.codes_on_load_line(volts, RLOAD, VLOAD)
    return currents


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {name}.sp (exit {result.returncode})")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model bench")
    parser.add_argument("--osdi", default=str(OSDI), help="compiled model")
    parser.add_argument("--no-sweep", action="store_true",
                        help="the model's own figures only, without the transistors' 256-code sweep")
    args = parser.parse_args(argv)
    try:
        try:
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            folder = Path(os.environ["SIGNOFF_DIR"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise ModelError(f"{missing.args[0]} is not set: run this under signoff") from None
        osdi = Path(args.osdi).resolve()
        if not osdi.exists():
            raise ModelError(f"{osdi} is missing: run make model")
        root = Path.cwd().resolve()
        (folder / "points.txt").unlink(missing_ok=True)
        (folder / ".spiceinit").write_text(trim.SPICEINIT.format(root=root) + f"osdi {osdi}\n")

        run(folder, "transistors", transistor_deck(header, netlist, sweep=not args.no_sweep))
        chosen, readings = measure.read_trim(folder / "trim.txt")
        measure.check_trim(chosen, readings)
        points = read_points(folder / "points.txt")
        values = parameters(points)
        values["tcal"] = chosen
        run(folder, "model", model_deck(vdd, chosen, values))

        modelled = read_sweep(folder / "model.dat")
        if args.no_sweep:
            dnl, inl = measure.linearity(modelled)
            figures = {"inl_model_lsb": abs(measure.worst(inl)),
                       "dnl_model_lsb": abs(measure.worst(dnl))}
        else:
            swept = read_sweep(folder / "transistors.dat")
            figures = compare(swept, modelled)
            figures.update(superposition(points, swept))
    except (ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {chosen}")
    for bit in range(BITS):
        print(f"ibit{bit}_na = {values[f'ibit{bit}'] * 1e9:.6g}")
    print(f"izero_pa = {values['izero'] * 1e12:.6g}")
    print(f"gout_ns = {values['gout'] * 1e9:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
