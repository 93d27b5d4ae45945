import importlib.util
from collections import Counter, defaultdict
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "dac_array.py"
spec = importlib.util.spec_from_file_location("dac_array_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


@pytest.fixture(scope="module")
def roles():
    return layout.placement()


def units(roles, role):
    return [place for place, found in roles.items() if found == role]


def test_unit_counts(roles):
    counts = Counter(roles.values())
    for bit in range(layout.BITS):
        assert counts[("bit", bit)] == 2**bit
    assert counts[("replica",)] == 32
    assert len(roles) == layout.GRID * layout.GRID
    assert counts[("dummy",)] == layout.GRID * layout.GRID - 255 - 32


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
    assert reached["IOUT"] == {("bit", bit) for bit in range(layout.BITS)}
    assert ("replica",) in reached["VBN"]


def test_replica_drain_on_vbn():
    assert layout.connections(("replica",)) == {"VSS": "VSS", "VBN": "VBN", "VBC": "VBC", "OUT": "VBN"}


def test_tracks_are_distinct_and_inside_the_cell():
    assert len(set(layout.TRACKS)) == len(layout.TRACKS) == 21
    heights = sorted(layout.track_y(net) for net in layout.TRACKS)
    assert all(b - a >= layout.TRACK_WIDTH + 0.14 for a, b in zip(heights, heights[1:]))
    assert heights[-1] + layout.TRACK_WIDTH / 2 < layout.CELL_HEIGHT - 0.14


def test_switch_lines_stay_off_the_bias():
    # every signal track lies above the highest device terminal, so no bias stub crosses one
    highest_terminal = max(y for _, y in layout.TERMINALS.values())
    for net in layout.SIGNAL_TRACKS:
        assert layout.track_y(net) - layout.TRACK_WIDTH / 2 > highest_terminal + 0.3
    for bit in range(layout.BITS):
        gap = layout.track_y(f"SWB{bit}") - layout.track_y(f"SW{bit}")
        assert gap == pytest.approx(layout.SIGNAL_PITCH)


def test_stubs_land_on_their_tracks(roles):
    library = layout.build_library()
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


@pytest.mark.parametrize("name, gates", [("dac_array_core", 6), ("dac_array_core_ref", 3)])
def test_unit_draws_every_device(name, gates):
    # one channel where poly crosses diffusion: XM1, XM2, XCM, and in the unit XM3, XM4, XM5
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
