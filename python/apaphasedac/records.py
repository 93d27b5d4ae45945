"""Long records on the Verilog-A model, outside CI: linearity yield and calibration.

Parameters come from block simulations at the same corner, made here with signoff sim: the unit
sigma from the unit_mismatch bench (100 samples) and the bit currents, code-0 current and output
conductance of the typical part from the model bench. doc/records.rst gets each record's command,
date, commit and result, failures too.
"""

import argparse
import datetime
import math
import random
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from apaphasedac import measure, model, trim

CORNERS = ("tt", "ss", "ff")
CONFIG = "signoff/apaphasedac.toml"
PARTS = 1000
SAMPLES = 100
SEED = 20261224
DNL_LIMIT = 0.8
DNL_STRETCH = 0.5
INL_LIMIT = 1.5
TRIM_WINDOW_PCT = 1.5


class RecordError(Exception):
    pass


def figures_of(log_text, names):
    """The last value printed under each name in a bench's log."""
    values = {}
    for line in log_text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in names:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise RecordError(f"{name.strip()} is not a number: {value.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"not printed: {', '.join(missing)}")
    return values


def signoff_sim(bench, corner, samples, out, cores):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples),
               "-j", str(cores), "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    Path(f"{out}.log").write_text(result.stdout + result.stderr)
    return " ".join(command), result.returncode


def unit_sigma(folder):
    """sigma / mean of the unit current over the unit_mismatch runs in folder."""
    logs = sorted(Path(folder).glob("spec/unit_mismatch/*_sample_*/run.log"))
    if len(logs) < 2:
        raise RecordError(f"{folder}: fewer than two unit_mismatch runs")
    currents = [figures_of(path.read_text(), ["i_unit_na"])["i_unit_na"] for path in logs]
    return statistics.stdev(currents) / statistics.fmean(currents), len(currents)


def typical_part(folder):
    """Model parameters of the corner's typical part, from the model bench's own files."""
    runs = sorted(Path(folder).glob("spec/model/*/points.txt"))
    if len(runs) != 1:
        raise RecordError(f"{folder}: expected one model bench run, found {len(runs)}")
    values = model.parameters(model.read_points(runs[0]))
    chosen, readings = measure.read_trim(runs[0].parent / "trim.txt")
    values["tcal"] = chosen
    return values


def draw_part(values, sigma, generator):
    """One part: each bit is the sum of its own units, each unit drawn about the typical unit."""
    part = dict(values)
    for bit in range(model.BITS):
        units = [generator.gauss(1.0, sigma) for _ in range(2**bit)]
        part[f"ibit{bit}"] = values[f"ibit{bit}"] * sum(units) / 2**bit
    return part


def run_model(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    if result.returncode != 0:
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        raise RecordError(f"ngspice failed on {folder / name}.sp")
    return result.stdout


def sweep_part(folder, vdd, part):
    deck = model.model_deck(vdd, int(part["tcal"]), part).replace("model.dat", f"{folder.name}.dat")
    run_model(folder, folder.name, deck)
    return model.read_sweep(folder / f"{folder.name}.dat")


def yield_record(root, corner, vdd, values, sigma, parts, jobs):
    generator = random.Random(f"{SEED}-{corner}")
    drawn = [draw_part(values, sigma, generator) for _ in range(parts)]
    base = root / f"yield_{corner}"

    def one(index):
        folder = base / f"part_{index:04d}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text((root / ".spiceinit").read_text())
        dnl, inl = measure.linearity(sweep_part(folder, vdd, drawn[index]))
        return abs(measure.worst(dnl)), abs(measure.worst(inl))

    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, range(parts)))


def trim_table(folder, part, vdd=trim.TRIM_VDD):
    """Full scale at each of the 32 trim codes, code 255 into the 50 kOhm load, on the model."""
    lines = []
    for code in range(32):
        trims = "\n".join(f"alter VT{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(5))
        lines.append(f"{trims}\nop\nlet measured = -i(vload)\necho \"fs{code} = $&measured\"")
    deck = f"""calibration on the model
Vsup vdd_n 0 {vdd}
Vref vref_s 0 0.4
Rref vref_s vref 1k
""" + "\n".join(f"VT{bit} t{bit} 0 0" for bit in reversed(range(5))) + f"""
Vload load_s 0 1.0
Rload load_s iout 50k
""" + "\n".join(f"VD{bit} d{bit} 0 {vdd}" for bit in reversed(range(model.BITS))) + """
Ndut vdd_n 0 vref iout vdd_n d7 d6 d5 d4 d3 d2 d1 d0 t4 t3 t2 t1 t0 dacmodel
.model dacmodel apaphasedac """ + " ".join(f"{k}={v:.10g}" for k, v in part.items()) + """
.control
""" + "\n".join(lines) + """
.endc
.end
"""
    output = run_model(folder, "trim", deck)
    table = figures_of(output, [f"fs{code}" for code in range(32)])
    return [table[f"fs{code}"] for code in range(32)]


def crossing_spread(crossings):
    """Untrimmed full scale at trim code 16 in every trim record of the crossings' runs."""
    readings = []
    for path in sorted(Path(crossings).glob("**/trim.txt")):
        chosen, found = measure.read_trim(path)
        readings.append(found[trim.CENTRE])
    if not readings:
        raise RecordError(f"no trim records under {crossings}: run make crossings first")
    return min(readings), max(readings), len(readings)


def calibration_record(root, values, low, high, parts, jobs):
    generator = random.Random(f"{SEED}-calibration")
    typical = sum(values[f"ibit{bit}"] for bit in range(model.BITS))
    base = root / "calibration"
    generator_draws = [generator.uniform(low, high) for _ in range(parts)]

    def one(index):
        centre = generator_draws[index]
        part = dict(values)
        ratio = trim.RATIO ** (trim.CENTRE - values["tcal"])
        for bit in range(model.BITS):
            part[f"ibit{bit}"] = values[f"ibit{bit}"] * centre / (typical * ratio)
        folder = base / f"part_{index:04d}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text((root / ".spiceinit").read_text())
        table = trim_table(folder, part)
        code, current, readings = trim.choose(lambda c: table[c])
        return centre, code, 100 * (current - trim.TARGET) / trim.TARGET

    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, range(parts)))


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError("not a git checkout: the record cannot name its commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def percentile(values, share):
    ordered = sorted(values)
    return ordered[min(len(ordered) - 1, int(math.ceil(share * len(ordered))) - 1)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="long records on the model")
    parser.add_argument("--out", default="doc/records.rst")
    parser.add_argument("--folder", default="build/records")
    parser.add_argument("--crossings", default="build/crossings")
    parser.add_argument("--osdi", default=str(model.OSDI))
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    root = Path(args.folder).resolve()
    root.mkdir(parents=True, exist_ok=True)
    osdi = Path(args.osdi).resolve()
    if not osdi.exists():
        print(f"records: {osdi} is missing: run make model", file=sys.stderr)
        return 1
    (root / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n"
                                     f"osdi {osdi}\n")
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    revision = commit()
    failures = []
    yields, parameters = {}, {}
    vdds = {"tt": 1.8, "ss": 1.62, "ff": 1.98}

    # block simulations at every corner, side by side
    runs = [(bench, corner, samples) for corner in CORNERS
            for bench, samples in (("unit_mismatch", SAMPLES), ("model", 0))]
    cores = max(1, args.jobs // len(runs))
    with ThreadPoolExecutor(len(runs)) as pool:
        done = dict(zip(runs, pool.map(
            lambda run: signoff_sim(run[0], run[1], run[2], root / f"{run[0]}_{run[1]}", cores), runs)))
    commands = [command for command, _ in done.values()]

    for corner in CORNERS:
        try:
            for bench, samples in (("unit_mismatch", SAMPLES), ("model", 0)):
                command, code = done[bench, corner, samples]
                if code != 0:
                    raise RecordError(f"{command} exited with {code}")
            sigma, count = unit_sigma(root / f"unit_mismatch_{corner}")
            values = typical_part(root / f"model_{corner}")
            parameters[corner] = (sigma, count, values)
            yields[corner] = yield_record(root, corner, vdds[corner], values, sigma, args.parts, args.jobs)
        except (RecordError, model.ModelError, measure.MeasureError) as error:
            failures.append(f"linearity yield at {corner}: {error}")

    calibration = None
    try:
        low, high, count = crossing_spread(args.crossings)
        if "tt" not in parameters:
            raise RecordError("the typical part's parameters are missing")
        calibration = (low, high, count,
                       calibration_record(root, parameters["tt"][2], low, high, args.parts, args.jobs))
    except (RecordError, model.ModelError, measure.MeasureError, trim.TrimError) as error:
        failures.append(f"calibration: {error}")

    finished = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = render(args, started, finished, revision, commands, parameters, yields, calibration, failures)
    Path(args.out).write_text(text)
    print(f"records: wrote {args.out}; {len(failures)} failure(s)")
    return 1 if failures else 0


def render(args, started, finished, revision, commands, parameters, yields, calibration, failures):
    lines = [
        "Records on the model",
        "====================",
        "",
        ".. This file is generated by python/apaphasedac/records.py (make records); do not edit.",
        "",
        "These records are too long for CI, so they run the Verilog-A model (model/apaphasedac.va)",
        "with parameters taken from block simulations at the same corner. They were written by",
        f"``make records`` from {started} to {finished} at commit {revision}, with",
        f"``python -m apaphasedac.records --parts {args.parts} --jobs {args.jobs}``.",
        "Every figure below comes from the model; its parameters come from the transistor level with",
        "the drawn array extracted (capacitance only).",
        "",
        "Block simulations",
        "-----------------",
        "",
        "The unit sigma is sigma over mean of the unit current over the unit_mismatch bench's samples.",
        "The bit currents, code-0 current and output conductance are those of the trimmed typical part",
        "(no mismatch) from the model bench. Commands:",
        "",
    ]
    lines += [f"- ``{command}``" for command in commands]
    lines += [""]
    rows = []
    for corner, (sigma, count, values) in parameters.items():
        full = sum(values[f"ibit{bit}"] for bit in range(model.BITS))
        rows.append((corner, f"{100 * sigma:.3f} ({count})", f"{values['tcal']:.0f}",
                     f"{full * 1e6:.4f}", f"{values['izero'] * 1e12:.1f}", f"{values['gout'] * 1e9:.2f}"))
    lines += table(("Corner", "Unit sigma, % (samples)", "Trim code", "Full scale, uA",
                    "Code-0 current, pA", "Output conductance, nS"), rows)
    lines += ["", "Linearity yield", "---------------", "",
              f"{args.parts} parts at each corner. Each unit current is drawn from a normal distribution",
              "with the corner's unit sigma (fixed seed), each bit is the sum of its own units, and each",
              "part is swept over all 256 codes through the model into the 50 kOhm load line.",
              "DNL and INL are against the line through codes 0 and 255.", ""]
    rows = []
    for corner, results in yields.items():
        dnl = [value for value, _ in results]
        inl = [value for _, value in results]
        rows.append((corner, f"{statistics.fmean(dnl):.3f}", f"{percentile(dnl, 0.99):.3f}",
                     f"{max(dnl):.3f}", sum(value > DNL_LIMIT for value in dnl),
                     sum(value > DNL_STRETCH for value in dnl),
                     f"{statistics.fmean(inl):.3f}", f"{max(inl):.3f}",
                     sum(value > INL_LIMIT for value in inl)))
    lines += table(("Corner", "DNL mean", "DNL 99%", "DNL max", "DNL > 0.8", "DNL > 0.5",
                    "INL mean", "INL max", "INL > 1.5"), rows)
    lines += ["", "Values are largest |DNL| and |INL| of each part in LSB; the counts are parts of "
              f"{args.parts}.", "", "Calibration", "-----------", ""]
    if calibration:
        low, high, count, results = calibration
        errors = [error for _, _, error in results]
        codes = [code for _, code, _ in results]
        outside = sum(abs(error) > TRIM_WINDOW_PCT for error in errors)
        lines += [
            f"{args.parts} parts whose untrimmed full scale at trim code 16 is drawn evenly from "
            f"{low * 1e6:.3f} to {high * 1e6:.3f} uA,",
            f"the span of the code-16 readings in the {count} trim records of the crossings' runs "
            f"(make crossings, {args.crossings}).",
            "The typical part's bit currents are scaled to each draw. Each part is trimmed by the",
            "tester's rule (python/apaphasedac/trim.py, choose) on the model's full scale at 27 C "
            "and 1.80 V.", ""]
        rows = [("Trimmed error, %", f"{min(errors):.3f}", f"{statistics.fmean(errors):.3f}",
                 f"{max(errors):.3f}"),
                ("Trim code", min(codes), f"{statistics.fmean(codes):.1f}", max(codes))]
        lines += table(("Figure", "Min", "Mean", "Max"), rows)
        lines += ["", f"Parts outside +-{TRIM_WINDOW_PCT} %: {outside} of {len(errors)}.", ""]
        histogram = {}
        for error in errors:
            key = math.floor(error / 0.25) * 0.25
            histogram[key] = histogram.get(key, 0) + 1
        lines += ["Every part's trimmed error, counted in 0.25 % bins:", ""]
        lines += table(("Bin, %", "Parts"),
                       [(f"{key:+.2f} to {key + 0.25:+.2f}", histogram[key]) for key in sorted(histogram)])
        lines += [""]
    lines += ["Failures", "--------", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None."]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
