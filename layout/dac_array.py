#!/usr/bin/env python3
"""Draws dac_array: 255 binary-weighted units, a 32-unit replica, a keeper and a dummy ring, common-centroid."""

import argparse
from pathlib import Path

BITS = 8
REPLICA_UNITS = 32
INNER = 17
GRID = INNER + 2
CENTRE = GRID // 2

# sky130 layers (sky130A.map): (layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_PIN = (70, 16)

GRID_STEP = 0.005

# unit cell pitch, um
# The height is set by the 36 signal slots: the top track's stub clears the next row's VSS stubs
# by 0.18 and its met2 the next row's VSS track by 0.22.
CELL_WIDTH = 25.2
CELL_HEIGHT = 25.75

# contact and via sizes, um
CONTACT = 0.17
CONTACT_PITCH = 0.34
VIA1_SIZE = 0.15
VIA2_SIZE = 0.2
SOURCE_DRAIN = 0.30
ENDCAP = 0.13

# row tracks on met2
# The bias tracks lie over the source transistor, and every signal track lies above the devices,
# where nothing of VBN or VBC is below it and no bias stub crosses it.
BIAS_TRACKS = {"VBN": 4.0, "VBC": 2.0, "VSS": 0.35}
# Signal slots from the bottom, where VSS is a shield. Magic's fringe capacitance reaches 8 um
# sideways and only a neighbour on the same layer stops it. Without the lowest shield, the IOUT
# track takes about 0.3 fF per cell (90 fF in all) onto VBN, and a full-scale step kicks every
# unit. Side by side, SW7 and SWB7 shared 0.75 pF and IOUT and IOUTB 0.52 pF; with shields only
# inside each pair, IOUTBI took 0.75 pF from SW7 and SW6 0.69 pF from SWB7. So a shield lies
# between every two signal tracks.
SIGNAL_SLOTS = ["VSS", "IOUT", "VSS", "IOUTBI"] + [
    net for bit in reversed(range(BITS)) for net in ("VSS", f"SW{bit}", "VSS", f"SWB{bit}")]
SIGNAL_FIRST = 8.1
SIGNAL_PITCH = 0.50
SIGNAL_TRACKS = [net for net in SIGNAL_SLOTS if net != "VSS"]
TRACKS = list(BIAS_TRACKS) + SIGNAL_TRACKS
TRACK_WIDTH = 0.28

# vertical met3 trunks left of the array in the order of the slots
# Each shield has its own VSS trunk, which also separates the met3 trunks of its two neighbours.
TRUNKS = list(BIAS_TRACKS) + SIGNAL_SLOTS[1:]
TRUNK_WIDTH = 0.40
TRUNK_PITCH = 0.80
TRUNK_GAP = 2.0

# met1 stub of each unit terminal: x in the cell and the y of its li landing
# SWB lands on its gate's pad over the strip, away from the steering node. SW's stub stands 4.2 um
# left of IOUT's so that IOUT couples to SW and SWB alike: at 10.75 um, 255 units coupled 5.8 fF
# more to SW than to SWB, at 9.1 um 1.4 fF more.
STUB_WIDTH = 0.32
TERMINALS = {
    "VSS": (0.745, 0.35),
    "VBN": (3.0, 5.335),
    "SW": (8.4, 6.475),
    "IOUT": (12.645, 7.3),
    "IOUTBI": (15.0, 7.3),
    "SWB": (13.875, 8.025),
    "VBC": (18.0, 7.585),
}
# the drain (OUT) of a replica or the keeper lands on its cascode's drain contacts
REPLICA_OUT = (15.745, 6.8)
# a unit's VSS stub between SWB's and IOUTBI's stubs: x and the VSS slot it lands on
SHIELD_STUB = (14.44, 2)


# placement

def ruler(count):
    """Bit of each of `count` slots so that the bits interleave: bit 7 every other slot, bit 6 every fourth."""
    bits = []
    for index in range(1, count + 1):
        zeros = (index & -index).bit_length() - 1
        bits.append(BITS - 1 - zeros)
    return bits


def placement():
    """Role of every cell of the grid, keyed (row, column): ("bit", k), ("replica",), ("keeper",) or ("dummy",).

    Every bit but bit 0 and the replica take point-symmetric pairs of the inner grid, so their
    centroids sit on the centre cell, which holds bit 0. The keeper takes one site of the last
    spare pair and the other stays a dummy.
    """
    pairs = (INNER * INNER - 1) // 2
    replica_pairs = REPLICA_UNITS // 2
    bit_pairs = 2 ** (BITS - 1) - 1
    spare_pairs = pairs - replica_pairs - bit_pairs
    if spare_pairs < 1:
        raise ValueError("the inner grid is too small")

    slots = [None] * pairs
    spacing = pairs / replica_pairs
    for index in range(replica_pairs):
        slots[int((index + 0.5) * spacing)] = ("replica",)
    for index in range(spare_pairs):
        slots[pairs - 1 - index] = ("dummy",)
    free = [index for index, role in enumerate(slots) if role is None]
    for index, bit in zip(free, ruler(bit_pairs)):
        slots[index] = ("bit", bit)

    roles = {}
    for row in range(GRID):
        for column in range(GRID):
            roles[row, column] = ("dummy",)
    first = 1
    for index, role in enumerate(slots):
        row, column = divmod(index, INNER)
        roles[first + row, first + column] = role
        roles[first + INNER - 1 - row, first + INNER - 1 - column] = role
    roles[CENTRE, CENTRE] = ("bit", 0)
    row, column = divmod(pairs - 1, INNER)
    roles[first + row, first + column] = ("keeper",)
    return roles


def connections(role):
    """Track that each terminal of a cell of this role lands on."""
    if role[0] == "bit":
        bit = role[1]
        return {"VSS": "VSS", "VBN": "VBN", "VBC": "VBC", "IOUT": "IOUT", "IOUTBI": "IOUTBI",
                "SW": f"SW{bit}", "SWB": f"SWB{bit}"}
    if role[0] == "replica":
        return {"VSS": "VSS", "VBN": "VBN", "VBC": "VBC", "OUT": "VBN"}
    if role[0] == "keeper":
        return {"VSS": "VSS", "VBN": "VBN", "VBC": "VBC", "OUT": "IOUTBI"}
    return {terminal: "VSS" for terminal in TERMINALS}


def track_y(net):
    if net in BIAS_TRACKS:
        return BIAS_TRACKS[net]
    return slot_y(SIGNAL_SLOTS.index(net))


def slot_y(slot):
    return SIGNAL_FIRST + slot * SIGNAL_PITCH


def cell_origin(row, column):
    return column * CELL_WIDTH, row * CELL_HEIGHT


# drawing

def contact_run(low, high):
    """Start, span and count of the most licons at the minimum pitch that fit, centred in low..high."""
    count = int((high - low - CONTACT) / CONTACT_PITCH + 1e-9) + 1
    span = (count - 1) * CONTACT_PITCH + CONTACT
    return (low + high - span) / 2, span, count


def snap(value):
    return round(round(value / GRID_STEP) * GRID_STEP, 4)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        import gdstk
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts_column(self, x, y0, y1):
        """Licons centred on x between y0 and y1 at the minimum pitch, with li over them."""
        start, span, count = contact_run(y0, y1)
        for index in range(count):
            y = start + index * CONTACT_PITCH
            self.rect(LICON, x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
        self.rect(LI, x - CONTACT / 2, start - 0.08, x + CONTACT / 2, start + span + 0.08)
        return start - 0.08, start + span + 0.08

    def contacts_row(self, x0, x1, y):
        """Licons centred on y between x0 and x1, with li over them."""
        start, span, count = contact_run(x0, x1)
        for index in range(count):
            x = start + index * CONTACT_PITCH
            self.rect(LICON, x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2)
        self.rect(LI, start - 0.08, y - 0.125, start + span + 0.08, y + 0.125)
        return start - 0.08, start + span + 0.08

    def poly_contacts(self, x0, x1, y):
        """A row of poly licons on a poly pad, with NPC over them and li on top."""
        self.rect(POLY, x0 - 0.05, y - CONTACT / 2 - 0.08, x1 + 0.05, y + CONTACT / 2 + 0.08)
        left, right = self.contacts_row(x0, x1, y)
        self.rect(NPC, left - 0.02, y - CONTACT / 2 - 0.1, right + 0.02, y + CONTACT / 2 + 0.1)

    def nfet(self, x0, y0, width, length, source_contacts=True, drain_contacts=True):
        """One-finger nfet, channel along x: returns the x of the source and drain contact columns."""
        x1 = x0 + 2 * SOURCE_DRAIN + length
        self.rect(DIFF, x0, y0, x1, y0 + width)
        gate0, gate1 = x0 + SOURCE_DRAIN, x0 + SOURCE_DRAIN + length
        self.rect(POLY, gate0, y0 - ENDCAP, gate1, y0 + width + ENDCAP)
        source_x = x0 + 0.06 + CONTACT / 2
        drain_x = x1 - 0.06 - CONTACT / 2
        if source_contacts:
            self.contacts_column(source_x, y0 + 0.04, y0 + width - 0.04)
        if drain_contacts:
            self.contacts_column(drain_x, y0 + 0.04, y0 + width - 0.04)
        return source_x, drain_x, gate0, gate1

    def mcon(self, x, y):
        self.square(MCON, x, y, CONTACT)
        self.square(LI, x, y, CONTACT + 0.08)

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA1_SIZE)

    def stub(self, x, y_from, y_to):
        """met1 from an mcon at y_from to a via1 at y_to."""
        low, high = min(y_from, y_to), max(y_from, y_to)
        self.rect(MET1, x - STUB_WIDTH / 2, low - STUB_WIDTH / 2, x + STUB_WIDTH / 2, high + STUB_WIDTH / 2)
        self.mcon(x, y_from)
        self.via1(x, y_to)


def draw_core(cell, switches=True):
    """The devices of one unit and their li wiring; dac_unit_ref leaves out the switches."""
    draw = Drawing(cell)

    # implants: psdm under the tap strip, nsdm over the devices, both the cell's full width
    draw.rect(PSDM, 0, 0, CELL_WIDTH, 0.78)
    draw.rect(NSDM, 0, 0.78, CELL_WIDTH, CELL_HEIGHT)

    # substrate tap strip (VSS)
    draw.rect(TAP, 0.3, 0.145, CELL_WIDTH - 0.3, 0.555)
    draw.contacts_row(0.4, CELL_WIDTH - 0.4, 0.35)

    # XM1 source: W=4 L=20, gate VBN from the top, contacted at the left end away from the switches
    source_x, drain_x, gate0, gate1 = draw.nfet(0.6, 1.0, 4.0, 20.0)
    draw.rect(LI, source_x - CONTACT / 2, 0.25, source_x + CONTACT / 2, 1.5)
    draw.rect(POLY, 1.95, 5.0, 8.05, 5.2)
    draw.poly_contacts(2.0, 8.0, 5.335)

    # XM2 cascode: W=1 L=4, drain (steer) on the left, gate VBC from the top
    m2_drain, m2_source, m2_gate0, m2_gate1 = draw.nfet(15.6, 6.3, 1.0, 4.0)
    draw.rect(POLY, m2_gate0, 7.3, m2_gate1, 7.45)
    draw.poly_contacts(17.4, 18.6, 7.585)

    # mid: XM1 drain up to XM2 source
    draw.rect(LI, drain_x - CONTACT / 2, 1.5, drain_x + CONTACT / 2, 6.95)
    draw.rect(LI, m2_source - CONTACT / 2, 6.7, drain_x + CONTACT / 2, 6.95)

    # XCM mid load: W=2 L=3 right of XM1's drain, gate pad above it, both ends down to the tap strip
    load_source, load_drain, load_gate0, load_gate1 = draw.nfet(21.47, 1.0, 2.0, 3.0)
    draw.rect(POLY, load_gate0, 3.13, load_gate1, 3.3)
    draw.poly_contacts(load_gate0 + 0.05, load_gate1 - 0.05, 3.45)
    draw.rect(LI, drain_x - CONTACT / 2, 3.325, load_gate0 + 0.5, 3.575)
    for x in (load_source, load_drain):
        draw.rect(LI, x - CONTACT / 2, 0.25, x + CONTACT / 2, 1.5)
    draw.rect(LI, load_source - CONTACT / 2, 0.225, load_drain + CONTACT / 2, 0.475)

    if not switches:
        return

    # XM3 and XM4: one strip IOUT | SW | steer | SWB | IOUTBI
    x0, y0, width = 12.5, 7.09, 0.42
    gate_length, middle = 0.15, 0.85
    x1 = x0 + 2 * SOURCE_DRAIN + 2 * gate_length + middle
    draw.rect(DIFF, x0, y0, x1, y0 + width)
    sw_gate = x0 + SOURCE_DRAIN
    swb_gate = sw_gate + gate_length + middle
    steer_x = sw_gate + gate_length + middle / 2
    iout_x = x0 + 0.06 + CONTACT / 2
    ioutb_x = x1 - 0.06 - CONTACT / 2
    for x in (iout_x, ioutb_x, steer_x):
        draw.rect(LICON, x - CONTACT / 2, 7.215, x + CONTACT / 2, 7.385)
    draw.rect(LI, iout_x - CONTACT / 2, 7.1, iout_x + CONTACT / 2, 7.6)
    draw.rect(LI, ioutb_x - CONTACT / 2, 7.1, TERMINALS["IOUTBI"][0] + 0.125, 7.6)

    # The steering node leaves the strip downwards, midway between the SW and SWB gates, and no
    # other SW or SWB shape comes near it: a unit that turns on sees SW rise and SWB fall, and
    # any coupling that is not the same to both kicks the node and IOUT.
    steer_low = 6.0
    draw.rect(LI, steer_x - CONTACT / 2, steer_low, steer_x + CONTACT / 2, 7.465)
    draw.rect(LI, steer_x - CONTACT / 2, steer_low, m2_drain + CONTACT / 2, steer_low + 0.25)
    draw.rect(LI, m2_drain - CONTACT / 2, steer_low, m2_drain + CONTACT / 2, 7.0)

    # SW's gate: down and left, in poly, to its pad under the stub
    # The bar reaches 0.15 um past the gate towards the steering node, which then couples about
    # 3 aF more to SW than to SWB. A unit that turns on is lifted by that much as SW rises, which
    # gives back part of what its current takes from the steering node while both switches are off.
    bar = 6.4
    draw.rect(POLY, sw_gate, bar, sw_gate + gate_length, y0 + width + ENDCAP)
    draw.rect(POLY, TERMINALS["SW"][0], bar, sw_gate + gate_length + 0.15, bar + 0.15)
    draw.poly_contacts(TERMINALS["SW"][0] - CONTACT / 2, TERMINALS["SW"][0] + CONTACT / 2, TERMINALS["SW"][1])

    # VSS poly shield between SW's bar and the source's gate
    # SW rises on every unit that turns on while SWB falls, so any coupling of SW's bar to VBN that
    # SWB lacks kicks VBN on a large step. Without the shield 255 units coupled 17.9 fF more to SW
    # than to SWB (5.0 fF with it), a full-scale step lifted VBN by 0.3 mV and settling took 3.7 us
    # at ff.
    draw.rect(POLY, 8.3, 5.5, 12.45, 5.65)
    draw.poly_contacts(12.2 - CONTACT / 2, 12.2 + CONTACT / 2, 5.575)
    draw.rect(LI, 12.2 - CONTACT / 2, 0.25, 12.2 + CONTACT / 2, 5.66)

    # SWB's gate: straight up to its pad over the strip
    bridge = y0 + width + ENDCAP + 0.22
    draw.rect(POLY, swb_gate, y0 - ENDCAP, swb_gate + gate_length, bridge + 0.15)
    draw.poly_contacts(TERMINALS["SWB"][0] - CONTACT / 2, TERMINALS["SWB"][0] + CONTACT / 2, TERMINALS["SWB"][1])


def draw_stubs(cell, role):
    draw = Drawing(cell)
    for terminal, net in connections(role).items():
        x, y = REPLICA_OUT if terminal == "OUT" else TERMINALS[terminal]
        draw.stub(x, y, track_y(net))
    # VSS stub between SWB's stub and IOUTBI's, down over IOUTBI's li
    # A unit that turns on leaves the off side early in SWB's fall, and what the falling lines have
    # pulled out of IOUTBI by then its steering node carries into IOUT. The stub takes the falling
    # lines' coupling to IOUTBI on a carry edge from 27.8 to 20.1 fF.
    if role[0] == "bit":
        shield_x, shield_y = SHIELD_STUB[0], slot_y(SHIELD_STUB[1])
        draw.rect(MET1, shield_x - STUB_WIDTH / 2, 7.2, shield_x + STUB_WIDTH / 2, shield_y + STUB_WIDTH / 2)
        draw.via1(shield_x, shield_y)


def role_name(role):
    if role[0] == "bit":
        return f"dac_array_bit{role[1]}"
    return f"dac_array_{role[0]}"


def track_ends(roles):
    """Right end of every drawn track, keyed (row, net); a row draws only the tracks that it uses."""
    ends = {}
    for (row, column), role in roles.items():
        for terminal, net in connections(role).items():
            x = REPLICA_OUT[0] if terminal == "OUT" else TERMINALS[terminal][0]
            end = column * CELL_WIDTH + x + 0.3
            ends[row, net] = max(ends.get((row, net), end), end)
    return ends


def trunk_x(net):
    return trunk_index_x(TRUNKS.index(net))


def trunk_index_x(index):
    return -TRUNK_GAP - index * TRUNK_PITCH


def shields(ends):
    """Left x, right end and y of every VSS shield, keyed (row, slot).

    The lowest shield runs from the VSS trunk under all of the row's signal tracks; every other
    one starts at its own trunk and runs as far as the longer of its two neighbours.
    """
    found = {}
    for slot, net in enumerate(SIGNAL_SLOTS):
        if net != "VSS":
            continue
        if slot == 0:
            covered, left = SIGNAL_TRACKS, trunk_x("VSS")
        else:
            covered = (SIGNAL_SLOTS[slot - 1], SIGNAL_SLOTS[slot + 1])
            left = trunk_index_x(len(BIAS_TRACKS) + slot - 1)
        for row in range(GRID):
            rights = [ends[row, name] for name in covered if (row, name) in ends]
            if rights:
                found[row, slot] = (left, max(rights), slot_y(slot))
    return found


def build_library():
    import gdstk
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    core = library.new_cell("dac_array_core")
    draw_core(core, switches=True)
    core_ref = library.new_cell("dac_array_core_ref")
    draw_core(core_ref, switches=False)

    roles = placement()
    kinds = {}
    for role in sorted(set(roles.values())):
        kind = library.new_cell(role_name(role))
        kind.add(gdstk.Reference(core_ref if role[0] in ("replica", "keeper") else core))
        draw_stubs(kind, role)
        kinds[role] = kind

    top = library.new_cell("dac_array")
    for (row, column), role in sorted(roles.items()):
        top.add(gdstk.Reference(kinds[role], cell_origin(row, column)))

    # row tracks, from their trunks to the last cell that lands on them
    # The VSS track starts at the outermost VSS trunk and ties every shield trunk on its way in.
    draw = Drawing(top)
    ends = track_ends(roles)
    shield_trunks = [trunk_index_x(index) for index, net in enumerate(TRUNKS) if net == "VSS"]
    for (row, net), right in ends.items():
        y = row * CELL_HEIGHT + track_y(net)
        vias = shield_trunks if net == "VSS" else [trunk_x(net)]
        draw.rect(MET2, min(vias) - 0.2, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        for x in vias:
            draw.square(VIA2, x, y, VIA2_SIZE)

    # VSS shields between the signal tracks
    for (row, slot), (left, right, y) in shields(ends).items():
        y += row * CELL_HEIGHT
        draw.rect(MET2, left - 0.2, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        draw.square(VIA2, left, y, VIA2_SIZE)

    # trunks, with a pin at the top of each net's own
    bottom = min(track_y(net) for net in TRACKS) - 0.3
    top_y = (GRID - 1) * CELL_HEIGHT + max(track_y(net) for net in TRACKS) + 0.3
    for index, net in enumerate(TRUNKS):
        x = trunk_index_x(index)
        if index != TRUNKS.index(net):
            draw.rect(MET3, x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, top_y)
            continue
        draw.rect(MET3, x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, top_y + 2.0)
        draw.rect(MET3_PIN, x - TRUNK_WIDTH / 2, top_y, x + TRUNK_WIDTH / 2, top_y + 2.0)
        top.add(gdstk.Label(net, (snap(x), snap(top_y + 1.0)), layer=MET3_PIN[0], texttype=MET3_PIN[1]))
    return library


def main():
    parser = argparse.ArgumentParser(description="draw dac_array")
    parser.add_argument("--gds", required=True, help="GDS to write")
    args = parser.parse_args()
    path = Path(args.gds)
    path.parent.mkdir(parents=True, exist_ok=True)
    build_library().write_gds(str(path))


if __name__ == "__main__":
    main()
