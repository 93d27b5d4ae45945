"""Geometric tap table of the dac_trim resistor string."""

import argparse
from dataclasses import dataclass

# sky130_fd_pr__res_high_po, nominal corner (models_resistors.spice)
BODY_OHM_SQ = 325.0
BODY_TC1 = 0.514e-3
BODY_TC2 = 0.122e-5
BODY_TNOM = 30.0
HEAD_OHM_UM = 345.8312
HEAD_DW = 0.1558
LENGTH_ADD = 0.247
MIN_WIDTH = 0.35
# The kit widens every poly body by twice the FET corner's poly CD shift (5.5 nm at ss and ff),
# which moves a 0.35 um string by 3.4% against its heads and the array. At 1 um it is 1.1%, so
# the process corners take fewer trim codes.
WIDTH = 1.0
MIN_LENGTH = 0.5
GRID = 0.005

R_CENTRE = 0.40 / 1.255e-6
STEP = 1.0125
CODES = 32
CENTRE = 16


@dataclass(frozen=True)
class Segment:
    """One stretch of the string: pieces in series, each of width and length in um."""

    upper: str
    lower: str
    pieces: int
    width: float
    length: float
    ohms: float


def effective_width(width):
    # The kit narrows every body below 0.69 um by a further 0.0672 um per um of shortfall.
    return width - 0.001 - 0.0672 * max(0.69 - width, 0.0)


def body_factor(temp):
    delta = temp - BODY_TNOM
    return 1.0 + BODY_TC1 * delta + BODY_TC2 * delta * delta


def piece_ohms(width, length, temp=27.0):
    """Resistance of one res_high_po instance by the kit's formula.

    The kit lumps both heads of an instance into one element of 345.8 Ohm um / (weff + 0.156 um).
    """
    weff = effective_width(width)
    head = HEAD_OHM_UM / (weff + HEAD_DW)
    body = BODY_OHM_SQ * body_factor(temp) * (length + LENGTH_ADD) / weff
    return head + body


def piece_length(width, ohms, temp=27.0):
    weff = effective_width(width)
    head = HEAD_OHM_UM / (weff + HEAD_DW)
    return (ohms - head) * weff / (BODY_OHM_SQ * body_factor(temp)) - LENGTH_ADD


def tap_ohms(r_centre=R_CENTRE, step=STEP, codes=CODES, centre=CENTRE):
    """Ideal R_tap(k), tap k to VSS, for every code k."""
    if not r_centre > 0:
        raise ValueError(f"centre resistance must be positive, got {r_centre}")
    if not step > 1:
        raise ValueError(f"step ratio must exceed 1, got {step}")
    if int(codes) != codes or codes < 2:
        raise ValueError(f"need at least two codes, got {codes}")
    if int(centre) != centre or not 0 <= centre < codes:
        raise ValueError(f"centre code {centre} outside 0..{codes - 1}")
    return [r_centre * step ** (centre - k) for k in range(codes)]


def table(r_centre=R_CENTRE, step=STEP, codes=CODES, centre=CENTRE,
          width=WIDTH, max_length=30.0, temp=27.0):
    """Segments from the top tap down to VSS, lengths snapped to the manufacturing grid.

    Segment k runs from tap k to tap k + 1; the last one, from the bottom tap to VSS,
    is split into equal pieces no longer than max_length.
    """
    if not width >= MIN_WIDTH:
        raise ValueError(f"res_high_po width {width} below {MIN_WIDTH} um")
    if not max_length >= MIN_LENGTH:
        raise ValueError(f"piece length limit {max_length} below {MIN_LENGTH} um")
    ideal = tap_ohms(r_centre, step, codes, centre) + [0.0]
    segments = []
    for k in range(codes):
        ohms = ideal[k] - ideal[k + 1]
        pieces = 1
        while piece_length(width, ohms / pieces, temp) > max_length:
            pieces += 1
        length = round(piece_length(width, ohms / pieces, temp) / GRID) * GRID
        if length < MIN_LENGTH:
            raise ValueError(f"segment {k} needs {length:.3f} um, below {MIN_LENGTH} um")
        lower = f"TAP{k + 1}" if k + 1 < codes else "VSS"
        segments.append(Segment(f"TAP{k}", lower, pieces, width, round(length, 3),
                                pieces * piece_ohms(width, length, temp)))
    return segments


def drawn_taps(segments):
    """R_tap(k) that the snapped segments give, from the bottom up."""
    totals = []
    running = 0.0
    for segment in reversed(segments):
        running += segment.ohms
        totals.append(running)
    return totals[::-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--width", type=float, default=WIDTH, help="res_high_po width, um")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature, C")
    args = parser.parse_args(argv)

    segments = table(width=args.width, temp=args.temp)
    taps = drawn_taps(segments)
    print(f"# res_high_po w={args.width} at {args.temp} C, R_tap(16) = {taps[CENTRE]:.1f} Ohm")
    print("# segment      pieces  l_um      ohms   tap_ohms   fs_pct")
    for k, segment in enumerate(segments):
        full_scale = (taps[CENTRE] / taps[k] - 1) * 100
        print(f"{segment.upper:>5}-{segment.lower:<5} {segment.pieces:4d} {segment.length:9.3f}"
              f" {segment.ohms:9.1f} {taps[k]:10.1f} {full_scale:+8.2f}")


if __name__ == "__main__":
    main()
