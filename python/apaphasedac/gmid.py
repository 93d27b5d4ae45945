"""gm/ID tables of the kit's devices, simulated in ngspice."""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

KIT_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}
CORNERS = {"tt": 27.0, "ss": 0.0, "ff": 70.0}


@dataclass
class Point:
    vgs: float
    id: float
    gm: float
    gds: float
    cgg: float
    vdsat: float

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def ft(self):
        return self.gm / (2 * math.pi * self.cgg)


def deck(device, w, l, vds, corner, temp, pdk_root):
    polarity = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    inner = f"m.xm1.msky130_fd_pr__{device}"
    area = 0.29 * w
    perimeter = 2 * (w + 0.29)
    probes = " ".join(f"@{inner}[{name}]" for name in ("id", "gm", "gds", "cgg", "vdsat"))
    return f"""gm/ID sweep of {device} w={w} l={l}
.lib {pdk_root}/{KIT_LIB} {corner}
.temp {temp}
XM1 d g 0 0 sky130_fd_pr__{device} w={w} l={l} ad={area} as={area} pd={perimeter} ps={perimeter}
Vd d 0 {sign * vds}
Vg g 0 0
.control
set num_threads=1
save {probes}
dc Vg 0 {sign * 1.8} {sign * 0.005}
wrdata table.dat {probes}
.endc
.end
"""


def parse(text, polarity):
    sign = 1 if polarity == "n" else -1
    points = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        values = [float(value) for value in fields]
        if len(values) != 10:
            raise ValueError(f"gm/ID table row has {len(values)} columns, expected 10: {line!r}")
        vgs = values[0]
        point = Point(sign * vgs, abs(values[1]), abs(values[3]), abs(values[5]),
                      abs(values[7]), abs(values[9]))
        if point.id > 0 and point.cgg > 0:
            points.append(point)
    if len(points) < 10:
        raise ValueError("gm/ID table has too few rows")
    return points


def sweep(device, w, l, vds=0.3, corner="tt", temp=None):
    if device not in DEVICES:
        raise ValueError(f"unknown device {device}")
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, KIT_LIB).exists():
        raise RuntimeError("PDK_ROOT does not hold the sky130A kit")
    temp = CORNERS[corner] if temp is None else temp
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "sweep.sp").write_text(deck(device, w, l, vds, corner, temp, pdk_root))
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder,
                             capture_output=True, text=True, timeout=300)
        table = Path(folder, "table.dat")
        if run.returncode != 0 or not table.exists():
            raise RuntimeError(f"ngspice failed on the gm/ID sweep:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        return parse(table.read_text(), DEVICES[device])


def at_current(points, current):
    """Interpolates the sweep at a drain current, on log(ID)."""
    for low, high in zip(points, points[1:]):
        if low.id <= current <= high.id:
            share = (math.log(current) - math.log(low.id)) / (math.log(high.id) - math.log(low.id))
            return Point(*(a + share * (b - a) for a, b in zip(
                (low.vgs, low.id, low.gm, low.gds, low.cgg, low.vdsat),
                (high.vgs, high.id, high.gm, high.gds, high.cgg, high.vdsat))))
    raise ValueError(f"{current:g} A lies outside the swept range")


def write_csv(points, path):
    with open(path, "w") as out:
        out.write("vgs_v,id_a,gm_s,gds_s,cgg_f,vdsat_v,gm_id_per_v,ft_hz\n")
        for p in points:
            out.write(f"{p.vgs:.4f},{p.id:.6e},{p.gm:.6e},{p.gds:.6e},{p.cgg:.6e},"
                      f"{p.vdsat:.5f},{p.gm_id:.3f},{p.ft:.4e}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID table of one kit device")
    parser.add_argument("--device", required=True, choices=sorted(DEVICES))
    parser.add_argument("--w", type=float, required=True, help="width, um")
    parser.add_argument("--l", type=float, required=True, help="length, um")
    parser.add_argument("--vds", type=float, default=0.3, help="|VDS| of the sweep, V")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--id", type=float, help="report the point at this drain current, A")
    parser.add_argument("--csv", help="write the whole table here")
    args = parser.parse_args(argv)
    points = sweep(args.device, args.w, args.l, args.vds, args.corner)
    if args.csv:
        Path(args.csv).parent.mkdir(parents=True, exist_ok=True)
        write_csv(points, args.csv)
    if args.id:
        p = at_current(points, args.id)
        print(f"{args.device} w={args.w} l={args.l} {args.corner} id={args.id:g}: vgs={p.vgs:.4f} V "
              f"gm/id={p.gm_id:.2f} /V vdsat={p.vdsat:.4f} V cgg={p.cgg:.3e} F ft={p.ft:.3e} Hz "
              f"gds={p.gds:.3e} S")
    return 0


if __name__ == "__main__":
    sys.exit(main())
