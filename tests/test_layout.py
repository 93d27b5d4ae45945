import importlib.util
import re
from collections import Counter, defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "dac_array.py"
SCHEMATIC = ROOT / "spice" / "dac_array.spice"
spec = importlib.util.spec_from_file_location("dac_array_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


@pytest.fixture(scope="module")
def roles():
    return layout.placement()


@pytest.fixture(scope="module")
def library():
    return layout.build_library()


def units(roles, role):
    return [place for place, found in roles.items() if found == role]


def schematic_array():
    """Ports and instance lines of the dac_array subcircuit in the schematic."""
    lines = SCHEMATIC.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt dac_array "))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    ports = lines[start].split()[2:]
    instances = [line.split() for line in lines[start + 1:end] if line.startswith("X")]
    return ports, instances


def shapes(cell, layer):
    """Bounding boxes of a cell's own shapes on one layer, rounded to the grid."""
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append(tuple(round(value, 3) for value in (x0, y0, x1, y1)))
    return boxes


def test_unit_counts(roles):
    counts = Counter(roles.values())
    for bit in range(layout.BITS):
        assert counts[("bit", bit)] == 2**bit
    assert counts[("replica",)] == 32
    assert counts[("keeper",)] == 1
    assert len(roles) == layout.GRID * layout.GRID
    assert counts[("dummy",)] == layout.GRID * layout.GRID - 255 - 32 - 1 == 73


def test_unit_counts_match_the_schematic(roles):
    _, instances = schematic_array()
    kinds = Counter()
    for words in instances:
        name = words[0]
        if name.startswith("Xbit"):
            kinds["bit", int(re.match(r"Xbit(\d+)_", name).group(1))] += 1
        elif name.startswith("Xref"):
            kinds[("replica",)] += 1
        elif name.startswith("Xkeep"):
            kinds[("keeper",)] += 1
        elif name.startswith("Xdummy"):
            kinds[("dummy",)] += 1
    assert kinds == Counter(roles.values())


def test_dummy_ring(roles):
    last = layout.GRID - 1
    for (row, column), role in roles.items():
        if row in (0, last) or column in (0, last):
            assert role == ("dummy",)


@pytest.mark.parametrize("role", [("bit", bit) for bit in range(layout.BITS)] + [("replica",)])
def test_centroid_at_centre(roles, role):
    places = units(roles, role)
    row = sum(place[0] for place in places) / len(places)
    column = sum(place[1] for place in places) / len(places)
    assert row == pytest.approx(layout.CENTRE, abs=1e-12)
    assert column == pytest.approx(layout.CENTRE, abs=1e-12)


def test_bits_are_spread(roles):
    # bit 7 must not sit in one block: it has units in every inner row
    rows = {place[0] for place in units(roles, ("bit", 7))}
    assert rows == set(range(1, layout.GRID - 1))


def test_switch_lines_reach_only_their_bit(roles):
    reached = defaultdict(set)
    for role in roles.values():
        for net in layout.connections(role).values():
            reached[net].add(role)
    for bit in range(layout.BITS):
        assert reached[f"SW{bit}"] == {("bit", bit)}
        assert reached[f"SWB{bit}"] == {("bit", bit)}
    bits = {("bit", bit) for bit in range(layout.BITS)}
    assert reached["IOUT"] == bits
    assert reached["IOUTBI"] == bits | {("keeper",)}
    assert ("replica",) in reached["VBN"]


def test_every_port_is_reached_and_pinned(roles, library):
    ports, _ = schematic_array()
    reached = {net for role in roles.values() for net in layout.connections(role).values()}
    assert reached == set(ports)
    top = next(cell for cell in library.cells if cell.name == "dac_array")
    pins = Counter(label.text for label in top.labels)
    assert pins == Counter(ports)


def test_replica_drain_on_vbn():
    assert layout.connections(("replica",)) == {"VSS": "VSS", "VBN": "VBN", "VBC": "VBC", "OUT": "VBN"}


def test_keeper_drain_on_ioutbi():
    assert layout.connections(("keeper",)) == {"VSS": "VSS", "VBN": "VBN", "VBC": "VBC", "OUT": "IOUTBI"}


def test_keeper_takes_a_spare_site(roles):
    # the keeper and a dummy share the one point-symmetric pair that the bits and replica leave
    (place,) = units(roles, ("keeper",))
    row, column = place
    last = layout.GRID - 1
    assert 0 < row < last and 0 < column < last
    assert roles[last - row, last - column] == ("dummy",)


def test_keeper_drain_lands_on_the_ioutbi_track(roles, library):
    cells = {cell.name: cell for cell in library.cells}
    keeper = cells[layout.role_name(("keeper",))]
    assert [reference.cell.name for reference in keeper.references] == ["dac_array_core_ref"]

    # the OUT via in the top cell's frame, and the met2 tracks under it
    (place,) = units(roles, ("keeper",))
    x0, y0 = layout.cell_origin(*place)
    out_x = layout.REPLICA_OUT[0]
    (via,) = [box for box in shapes(keeper, layout.VIA1) if abs((box[0] + box[2]) / 2 - out_x) < 1e-6]
    x, y = x0 + out_x, y0 + (via[1] + via[3]) / 2
    tracks = [box for box in shapes(cells["dac_array"], layout.MET2)
              if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
    assert len(tracks) == 1
    track = tracks[0]
    assert (track[1] + track[3]) / 2 == pytest.approx(y0 + layout.track_y("IOUTBI"))
    # and it starts at the IOUTBI trunk
    assert track[0] == pytest.approx(layout.trunk_x("IOUTBI") - 0.2)


def test_tracks_are_distinct_and_clear_the_next_row():
    assert len(set(layout.TRACKS)) == len(layout.TRACKS) == 21
    heights = sorted(list(layout.BIAS_TRACKS.values())
                     + [layout.slot_y(slot) for slot in range(len(layout.SIGNAL_SLOTS))])
    assert all(b - a >= layout.TRACK_WIDTH + 0.14 for a, b in zip(heights, heights[1:]))

    # met2 and the met1 stubs of the top track against the next row's lowest ones
    half_track, half_stub = layout.TRACK_WIDTH / 2, layout.STUB_WIDTH / 2
    lowest_terminal = min(y for _, y in layout.TERMINALS.values())
    assert heights[0] - half_track + layout.CELL_HEIGHT - (heights[-1] + half_track) >= 0.14
    assert lowest_terminal - half_stub + layout.CELL_HEIGHT - (heights[-1] + half_stub) >= 0.14


def test_switch_lines_stay_off_the_bias():
    # every signal track lies above the highest device terminal, so no bias stub crosses one
    highest_terminal = max(y for _, y in layout.TERMINALS.values())
    for net in layout.SIGNAL_TRACKS:
        assert layout.track_y(net) - layout.TRACK_WIDTH / 2 > highest_terminal + 0.3


def slot(net):
    return layout.SIGNAL_SLOTS.index(net)


@pytest.mark.parametrize("lower, upper", [("IOUT", "IOUTBI")]
                         + [(f"SW{bit}", f"SWB{bit}") for bit in reversed(range(8))])
def test_vss_slot_between_the_pair(lower, upper):
    assert slot(upper) - slot(lower) == 2
    assert layout.SIGNAL_SLOTS[slot(lower) + 1] == "VSS"
    assert layout.track_y(lower) < layout.slot_y(slot(lower) + 1) < layout.track_y(upper)


def test_no_two_signal_tracks_side_by_side():
    for lower, upper in zip(layout.SIGNAL_SLOTS, layout.SIGNAL_SLOTS[1:]):
        assert "VSS" in (lower, upper), f"{lower} beside {upper}"


def test_vss_shield_under_the_lowest_signal_track():
    assert layout.SIGNAL_SLOTS[0] == "VSS"
    assert min(layout.SIGNAL_TRACKS, key=layout.track_y) == "IOUT" == layout.SIGNAL_SLOTS[1]
    assert layout.slot_y(0) > max(layout.BIAS_TRACKS.values())


def test_shields_cover_their_pairs(roles):
    ends = layout.track_ends(roles)
    found = layout.shields(ends)
    for row in range(layout.GRID):
        for index, net in enumerate(layout.SIGNAL_SLOTS):
            if net != "VSS":
                continue
            if index == 0:
                # under IOUT wherever it runs beside VBN
                if (row, "IOUT") in ends:
                    left, right, _ = found[row, 0]
                    assert left <= layout.trunk_x("VBN") and right >= ends[row, "IOUT"]
                continue
            below, above = layout.SIGNAL_SLOTS[index - 1], layout.SIGNAL_SLOTS[index + 1]
            if (row, below) in ends and (row, above) in ends:
                left, right, y = found[row, index]
                assert left <= max(layout.trunk_x(below), layout.trunk_x(above))
                assert right >= min(ends[row, below], ends[row, above])
                assert y == layout.slot_y(index)


def test_shields_are_drawn_on_vss_trunks(roles, library):
    top = next(cell for cell in library.cells if cell.name == "dac_array")
    metal = set(shapes(top, layout.MET2))
    vias = set(shapes(top, layout.VIA2))
    vss_trunks = [layout.trunk_index_x(index) for index, net in enumerate(layout.TRUNKS) if net == "VSS"]
    assert len(vss_trunks) == layout.SIGNAL_SLOTS.count("VSS")

    def via_at(x, y):
        half = layout.VIA2_SIZE / 2
        return tuple(round(value, 3) for value in (x - half, y - half, x + half, y + half))

    shields = layout.shields(layout.track_ends(roles))
    assert shields
    for (row, index), (left, right, y) in shields.items():
        y += row * layout.CELL_HEIGHT
        box = tuple(round(value, 3) for value in (left - 0.2, y - layout.TRACK_WIDTH / 2, right,
                                                  y + layout.TRACK_WIDTH / 2))
        assert box in metal
        assert left in vss_trunks
        assert via_at(left, y) in vias

    # every row's VSS track ties each VSS trunk
    for row in range(layout.GRID):
        y = row * layout.CELL_HEIGHT + layout.track_y("VSS")
        assert all(via_at(x, y) in vias for x in vss_trunks)


def test_stubs_land_on_their_tracks(roles, library):
    cells = {cell.name: cell for cell in library.cells}
    for role in set(roles.values()):
        cell = cells[layout.role_name(role)]
        vias = set()
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == layout.VIA1:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                vias.add((round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)))
        wanted = set()
        for terminal, net in layout.connections(role).items():
            x, _ = layout.REPLICA_OUT if terminal == "OUT" else layout.TERMINALS[terminal]
            wanted.add((round(x, 3), round(layout.track_y(net), 3)))
        if role[0] == "bit":
            x, slot = layout.SHIELD_STUB
            assert layout.SIGNAL_SLOTS[slot] == "VSS"
            wanted.add((round(x, 3), round(layout.slot_y(slot), 3)))
        assert vias == wanted, role


def test_rows_draw_only_the_tracks_they_use(roles):
    ends = layout.track_ends(roles)
    last = layout.GRID - 1
    for row in (0, last):
        assert {net for (found, net) in ends if found == row} == {"VSS"}
    assert {row for (row, net) in ends if net == "SW0"} == {layout.CENTRE}
    for (row, net), end in ends.items():
        columns = [place[1] for place, role in roles.items()
                   if place[0] == row and net in layout.connections(role).values()]
        assert columns
        assert max(columns) * layout.CELL_WIDTH < end <= (max(columns) + 1) * layout.CELL_WIDTH


@pytest.mark.parametrize("name, gates", [("dac_array_core", 5), ("dac_array_core_ref", 3)])
def test_unit_draws_every_device(name, gates):
    # one channel where poly crosses diffusion: XM1, XM2, XCM, and in the unit XM3 and XM4
    import gdstk
    cells = {cell.name: cell for cell in layout.build_library().cells}
    shapes = cells[name].polygons
    poly = [shape for shape in shapes if (shape.layer, shape.datatype) == layout.POLY]
    diffusion = [shape for shape in shapes if (shape.layer, shape.datatype) == layout.DIFF]
    channels = gdstk.boolean(gdstk.boolean(poly, [], "or"), diffusion, "and")
    assert len(channels) == gates


def test_unit_fits_its_pitch():
    import gdstk
    cells = {cell.name: cell for cell in layout.build_library().cells}
    for name in ("dac_array_core", "dac_array_core_ref"):
        diffusion = [shape for shape in cells[name].polygons
                     if (shape.layer, shape.datatype) == layout.DIFF]
        (x0, y0), (x1, y1) = gdstk.Cell("probe").add(*diffusion).bounding_box()
        # diffusion apart by 0.27 from the next unit's, and inside the implant of its own unit by 0.125
        assert layout.CELL_WIDTH + x0 - x1 >= 0.27
        assert x0 >= 0.125 and x1 <= layout.CELL_WIDTH - 0.125
        assert y1 <= layout.CELL_HEIGHT - 0.125
