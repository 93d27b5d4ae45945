#!/usr/bin/env python3
"""Runs each block's shortest bench at every crossing and writes doc/crossings.rst."""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/crossings.toml"
LOCKED_CORNERS = {"tt", "ss", "ff"}

# block, its shortest bench
BENCHES = [
    ("dac_bias", "startup"),
    ("dac_ota", "ota_loop"),
    ("dac_trim", "trim"),
    ("dac_mirror", "headroom"),
    ("dac_drive", "settle"),
    ("dac_array", "compliance"),
]

RESULT = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*): (?P<text>.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


def crossings():
    corners = tomllib.loads((ROOT / CONFIG).read_text())["corner"]
    return [corner for corner in corners if corner["name"] not in LOCKED_CORNERS]


def describe(corner):
    text = f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C"
    if "res" in corner:
        text += f", res and cap {corner['res']}"
    return text


def parse(bench, output):
    """Results of one bench's run: [(crossing, at, {figure: text} or None, error text)] and row lines."""
    results, rows, views = [], [], []
    for line in output.splitlines():
        match = RESULT.match(line)
        if match and match["bench"] == bench:
            parts = match["text"].split(", ")
            figures = [FIGURE.match(part) for part in parts]
            if all(figures):
                results.append((match["corner"], match["at"].strip(),
                                {m[1]: m[2] for m in figures}, ""))
            else:
                results.append((match["corner"], match["at"].strip(), None, match["text"]))
        elif line.startswith("row "):
            rows.append(line[4:])
        elif line.startswith(("Schematic of", "Extracted", "Layout")) or "runs in" in line:
            views.append(line)
    return results, rows, views


def run(bench, names, jobs, schematic, again):
    """Runs one bench at every crossing, or reads the log of its last run when `again` is false."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(names), "--samples", "0",
               "-j", str(jobs), "--out", f"build/crossings/{bench}"] + (["--schematic"] if schematic else [])
    log = ROOT / "build" / "crossings" / f"{bench}.log"
    if not again:
        if not log.exists():
            raise SystemExit(f"no earlier run of {bench}: {log} is missing")
        return " ".join(command), subprocess.CompletedProcess(command, 0, log.read_text(), "")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout + done.stderr)
    return " ".join(command), done


def netlists(view):
    """The views named by signoff's last line, as a sentence."""
    match = re.search(r"Schematic of ([^;]*);", view)
    if not match:
        return "not stated by the run."
    schematic = match[1].strip()
    if "dac_array" in schematic:
        return f"schematics of {schematic}."
    return f"schematics of {schematic}, and the drawn array (dac_array) extracted with capacitance only."


def table(headers, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(headers, widths)), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)) for row in rows]
    return lines + [rule]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--output", default="doc/crossings.rst")
    parser.add_argument("--schematic", action="store_true", help="the schematics even where a layout exists")
    parser.add_argument("--only", help="benches to run again, with commas; the rest come from their last logs")
    args = parser.parse_args(argv)

    corners = crossings()
    names = [corner["name"] for corner in corners]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    date = datetime.date.today().isoformat()

    records, verdicts, commands, failures, view = [], [], [], 0, ""
    for block, bench in BENCHES:
        again = args.only is None or bench in args.only.split(",")
        command, done = run(bench, names, args.jobs, args.schematic, again)
        finished = datetime.datetime.fromtimestamp((ROOT / "build" / "crossings" / f"{bench}.log").stat().st_mtime)
        commands.append(f"{command}    # finished {finished:%Y-%m-%d %H:%M}")
        results, rows, views = parse(bench, done.stdout)
        view = view or " ".join(views)
        seen = {corner for corner, _, _, _ in results}
        for name in names:
            if name not in seen:
                results.append((name, "", None, f"no result printed (exit {done.returncode})"))
        for corner, at, figures, error in results:
            if figures is None:
                failures += 1
                records.append((block, bench, corner, at, "", "failed: " + error))
            else:
                code = figures.pop("trim_code", "")
                figures.pop("trim_code_checked", None)
                records.append((block, bench, corner, at, code,
                                ", ".join(f"{k} = {v}" for k, v in figures.items())))
        verdicts += [f"{bench}: {row}" for row in rows]

    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench was run once at every crossing of the specification's ranges",
        "that the three locked corners do not hold. These runs are outside CI. The table is written by",
        f"``crossings/run.py`` (``make crossings``) on {date} at commit {commit}"
        + (" with uncommitted changes" if dirty else "") + ". Each bench's run ends at the time",
        "given beside its command below; a bench that was not run again comes from the log of its",
        "last run, on the circuits of that time.",
        f"Netlists: {netlists(view)}",
        "",
    ]
    lines += table(["Crossing", "Conditions"], [(c["name"], describe(c)) for c in corners]) + [""]
    lines += ["Results", "-------", ""]
    lines += table(["Block", "Bench", "Crossing", "At", "Trim code", "Figures"],
                   [(b, n, c, a or "-", t or "-", f) for b, n, c, a, t, f in records]) + [""]
    lines += ["Rows at the crossings", "---------------------", "",
              "signoff's judgement of each bench's rows against the specification's limits, over the",
              "crossings only:", ""]
    lines += [f"- {verdict}" for verdict in verdicts] + [""]
    lines += ["Commands", "--------", "", "::", ""] + [f"   {command}" for command in commands] + [""]
    (ROOT / args.output).write_text("\n".join(lines))
    print(f"{len(records)} runs, {failures} failed; written to {args.output}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
