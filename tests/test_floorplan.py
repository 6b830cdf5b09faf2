import dataclasses
import functools
import time
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from ondel import cli
from ondel.description import Block
from ondel.layout import block as layout
from ondel.layout import floorplan
from ondel.layout.floorplan import MAX_FINGERS, Placed, PlacementError, Segment, check_centroid, check_dummies, check_orientation
from ondel.layout.tech import DBU, LABELS, PINS, layer
from ondel.topologies import miller

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "sizing_small.toml"
COMMITTED = ROOT / "designs" / "sensor_buffer" / "sizing.toml"
LIMITS = ROOT / "signoff" / "sensor_buffer.limits.toml"
PITCH = 420


def built(path: Path, name: str | None = None) -> Block:
    return miller.build(miller.load_sizing(path), name)


def resized(block: Block, **changes: dict) -> Block:
    """The block with some devices made again with other fields."""
    devices = [dataclasses.replace(device, **changes.get(device.name, {})) for device in block.devices]
    return Block(block.name, block.pins, devices)


def with_segment(name: str, **fields) -> tuple[Segment, ...]:
    return tuple(dataclasses.replace(segment, **fields) if segment.name == name else segment for segment in miller.SEGMENTS)


@functools.cache
def drawing(path: Path) -> tuple[Block, layout.Layout]:
    block = built(path)
    return block, layout.draw(block, miller.SEGMENTS)


def row(*items: tuple[str, float, int], number: int = 0) -> list[Placed]:
    """Islands of one row, each given as device, x of its centre and fingers."""
    return [Placed(f"{device}_{index}", device, x, fingers, number) for index, (device, x, fingers) in enumerate(items, 1)]


# Common centroid
def test_symmetric_row_has_a_common_centroid():
    check_centroid(row(("A", 0, 2), ("B", 1, 2), ("B", 2, 2), ("A", 3, 2)), "A", "B")


@pytest.mark.parametrize("shift", [0.0198, -0.0198], ids=["B_right", "B_left"])
def test_centres_just_inside_the_tolerance_pass(shift):
    check_centroid(row(("A", 0, 1), ("B", 4, 1), ("B", 6 + shift, 1), ("A", 10, 1)), "A", "B")


@pytest.mark.parametrize("shift", [0.0202, -0.0202], ids=["A_left_of_B", "B_left_of_A"])
def test_centres_just_past_the_tolerance_fail(shift):
    with pytest.raises(PlacementError, match="common centroid of A and B: centres at .* differ by more than 0.01 um"):
        check_centroid(row(("A", 0, 1), ("B", 4, 1), ("B", 6 + shift, 1), ("A", 10, 1)), "A", "B")


def test_asymmetric_order_with_equal_centres_fails():
    # A at 1.0 and B at (3 * 0.5 + 2.5) / 4 = 1.0
    placed = row(("A", 0, 1), ("B", 0.5, 3), ("A", 2, 1), ("B", 2.5, 1))
    with pytest.raises(PlacementError, match="the order A B A B is not symmetric"):
        check_centroid(placed, "A", "B")


def test_pair_over_two_rows_fails():
    placed = row(("A", 0, 1), ("B", 1, 1)) + row(("B", 0, 1), ("A", 1, 1), number=1)
    with pytest.raises(PlacementError, match=r"split over rows \[0, 1\]"):
        check_centroid(placed, "A", "B")


@pytest.mark.parametrize(
    "placed, says",
    [
        (row(("A", 0, 1), ("A", 1, 1)), "B is not placed"),
        (row(("B", 0, 1), ("B", 1, 1)), "A is not placed"),
        (row(("C", 0, 1)), "neither is placed"),
        ([], "neither is placed"),
    ],
    ids=["no_B", "no_A", "neither", "empty"],
)
def test_centroid_of_a_missing_device_fails(placed, says):
    with pytest.raises(PlacementError, match=says):
        check_centroid(placed, "A", "B")


# Dummies
def test_dummies_at_both_ends_pass():
    check_dummies(row(("D1", 0, 1), ("A", 1, 2), ("B", 2, 2), ("D2", 3, 1)), ("A", "B"), ("D1", "D2"))


@pytest.mark.parametrize(
    "items, ends",
    [
        ((("A", 0, 2), ("D1", 1, 1), ("B", 2, 2), ("D2", 3, 1)), "A and D2"),
        ((("D1", 0, 1), ("A", 1, 2), ("D2", 2, 1), ("B", 3, 2)), "D1 and B"),
    ],
    ids=["left", "right"],
)
def test_dummy_one_place_in_fails(items, ends):
    with pytest.raises(PlacementError, match=f"the group ends in {ends}"):
        check_dummies(row(*items), ("A", "B"), ("D1", "D2"))


def test_group_over_rows_with_dummies_first_and_last_passes():
    # The upper row starts further left, so the order must come from the rows first
    placed = row(("D1", 5, 1), ("A", 6, 26), ("A", 7, 26)) + row(("A", 0, 26), ("B", 1, 4), ("D2", 2, 1), number=1)
    check_dummies(placed, ("A", "B"), ("D1", "D2"))


@pytest.mark.parametrize("placed", [row(("C", 0, 1)), []], ids=["others_only", "empty"])
def test_group_without_islands_fails(placed):
    with pytest.raises(PlacementError, match="dummies D1 and D2: the group is not placed"):
        check_dummies(placed, ("A", "B"), ("D1", "D2"))


# Resistor orientation
def resistors(rb: tuple[bool, int], rz: tuple[bool, int]) -> list[Placed]:
    return [Placed("RB", "RB", 0, 1, rb[1], rb[0]), Placed("RZ", "RZ", 10, 1, rz[1], rz[0])]


def test_resistors_along_x_in_one_row_pass():
    check_orientation(resistors((True, 3), (True, 3)), "RB", "RZ")


@pytest.mark.parametrize("rb, rz", [(True, False), (False, True)], ids=["RZ_along_y", "RB_along_y"])
def test_one_resistor_along_y_fails(rb, rz):
    with pytest.raises(PlacementError, match="one runs along x, the other along y"):
        check_orientation(resistors((rb, 3), (rz, 3)), "RB", "RZ")


@pytest.mark.parametrize("rb, rz", [(3, 4), (4, 3)])
def test_resistors_in_different_rows_fail(rb, rz):
    with pytest.raises(PlacementError, match="rows 3 and 4"):
        check_orientation(resistors((True, rb), (True, rz)), "RB", "RZ")


@pytest.mark.parametrize("missing", ["RB", "RZ"])
def test_missing_resistor_fails(missing):
    placed = [item for item in resistors((True, 3), (True, 3)) if item.device != missing]
    with pytest.raises(PlacementError, match=f"{missing} is not placed"):
        check_orientation(placed, "RB", "RZ")


# Expansion of the segments
def islands(block: Block, segment: str, segments: tuple[Segment, ...] = miller.SEGMENTS) -> list[tuple[str, int]]:
    run = next(run for run in floorplan.expand(block, segments) if run.segment.name == segment)
    return [(island.device.name, island.fingers) for island in run.islands]


def units(order: str, a: str, b: str, fingers: int) -> list[tuple[str, int]]:
    return [(a if letter == "A" else b, fingers) for letter in order]


def test_input_pair_is_a_common_centroid():
    assert islands(built(COMMITTED), "input") == [("MDI1", 1), *units("ABBAABBA", "M1", "M2", 2), ("MDI2", 1)]


def test_small_input_pair_has_single_finger_units():
    assert islands(built(SMALL), "input") == [("MDI1", 1), *units("ABBA", "M1", "M2", 1), ("MDI2", 1)]


def test_mirror_is_interdigitated():
    assert islands(built(COMMITTED), "mirror") == [("MDM1", 1), *units("ABABAB", "M3", "M4", 2), ("MDM2", 1)]


@pytest.mark.parametrize("path", [COMMITTED, SMALL], ids=["committed", "small"])
def test_every_device_is_placed_exactly_once(path):
    block = built(path)
    segments: dict[str, set[str]] = {}
    fingers: dict[str, int] = {}
    names = []
    for run in floorplan.expand(block, miller.SEGMENTS):
        for island in run.islands:
            segments.setdefault(island.device.name, set()).add(run.segment.name)
            fingers[island.device.name] = fingers.get(island.device.name, 0) + island.fingers
            names.append(island.name)
    assert sorted(segments) == sorted(device.name for device in block.devices)
    assert all(len(found) == 1 for found in segments.values())
    assert fingers == {device.name: device.nf for device in block.devices}
    assert len(names) == len(set(names))


def test_odd_centroid_pair_is_refused():
    block = resized(built(SMALL), M1={"nf": 3, "w": 6.0}, M2={"nf": 3, "w": 6.0})
    with pytest.raises(PlacementError, match="device M1: nf = 3 is odd, so no common centroid"):
        floorplan.expand(block, miller.SEGMENTS)


@pytest.mark.parametrize(
    "device, change",
    [("M1", {"w": 5.0}), ("M2", {"w": 5.0}), ("M2", {"l": 0.6}), ("M1", {"nf": 4})],
    ids=["M1_wider", "M2_wider", "M2_longer", "M1_more_fingers"],
)
def test_unequal_pair_is_refused(device, change):
    block = resized(built(SMALL), **{device: change})
    with pytest.raises(PlacementError, match="segment input: M1 and M2 differ in size"):
        floorplan.expand(block, miller.SEGMENTS)


@pytest.mark.parametrize(
    "segments",
    [miller.SEGMENTS + (Segment("again", ("M6",)),), with_segment("second", devices=("M6", "M6"))],
    ids=["two_segments", "one_segment"],
)
def test_device_named_twice_is_refused(segments):
    with pytest.raises(PlacementError, match="device M6 is placed twice"):
        floorplan.expand(built(SMALL), segments)


def test_device_left_out_is_refused():
    segments = tuple(segment for segment in miller.SEGMENTS if segment.name != "second")
    with pytest.raises(PlacementError, match="block sensor_buffer: no segment places M6"):
        floorplan.expand(built(SMALL), segments)


def test_device_outside_the_block_is_refused():
    segments = miller.SEGMENTS + (Segment("extra", ("M8",)),)
    with pytest.raises(PlacementError, match="segment extra: device M8 is not in block sensor_buffer"):
        floorplan.expand(built(SMALL), segments)


def test_unknown_arrangement_is_refused():
    with pytest.raises(PlacementError, match="segment input: arrangement 'spiral' is not one of row, centroid, interdigitated"):
        Segment("input", ("MDI1", "M1", "M2", "MDI2"), arrange="spiral")


def test_pair_without_both_dummies_is_refused():
    with pytest.raises(PlacementError, match="a centroid pair is given as dummy, A, B, dummy"):
        Segment("input", ("MDI1", "M1", "M2"), arrange="centroid")


def test_long_device_is_cut_into_even_islands():
    cut = [fingers for device, fingers in islands(built(COMMITTED), "sink") if device == "M7"]
    assert sum(cut) == tomllib.loads(COMMITTED.read_text())["devices"]["M7"]["nf"]
    assert max(cut) <= MAX_FINGERS
    assert max(cut) - min(cut) <= 1
    assert len(cut) == -(-78 // MAX_FINGERS)


@pytest.mark.parametrize(
    "nf, expected",
    [(MAX_FINGERS, [MAX_FINGERS]), (MAX_FINGERS + 1, [14, 13]), (2 * MAX_FINGERS, [MAX_FINGERS] * 2), (2 * MAX_FINGERS + 1, [18, 18, 17])],
)
def test_cut_past_each_multiple_of_the_limit(nf, expected):
    block = resized(built(SMALL), M7={"nf": nf, "w": float(nf)})
    assert [fingers for device, fingers in islands(block, "sink") if device == "M7"] == expected


# Stub columns in a channel
def test_free_column_nearest_the_centre():
    assert layout._column([], 0, 5000, 2503, PITCH) == 2500


@pytest.mark.parametrize("used, expected", [(2600, 2180), (2400, 2820)], ids=["used_right", "used_left"])
def test_column_next_to_a_used_one(used, expected):
    assert layout._column([used], 0, 5000, 2500, PITCH) == expected


@pytest.mark.parametrize(
    "low, expected",
    [(1420, 1420), (1415, None), (580, 580), (585, None)],
    ids=["right_pitch", "right_one_step_in", "left_pitch", "left_one_step_in"],
)
def test_one_pitch_from_a_used_column_is_free(low, expected):
    assert layout._column([1000], low, low, low, PITCH) == expected


def test_column_between_two_used_ones():
    assert layout._column([0, 840], 0, 840, 100, PITCH) == 420


def test_range_with_no_room_has_no_column():
    assert layout._column([1000], 700, 1300, 1000, PITCH) is None


@pytest.mark.parametrize("low, high, expected", [(1001, 1004, None), (998, 1002, 1000)], ids=["off_grid", "one_grid_point"])
def test_range_narrower_than_a_grid_step(low, high, expected):
    assert layout._column([], low, high, (low + high) // 2, PITCH) == expected


# The drawn block
@pytest.mark.parametrize("path", [COMMITTED, SMALL], ids=["committed", "small"])
def test_drawn_block_keeps_the_placement_rules(path):
    layout.check(drawing(path)[1], miller.PLACEMENT_RULES)


@pytest.mark.parametrize("path", [COMMITTED, SMALL], ids=["committed", "small"])
def test_check_refuses_a_rule_the_block_breaks(path):
    with pytest.raises(PlacementError, match="common centroid of M3 and M4"):
        layout.check(drawing(path)[1], ((check_centroid, "M3", "M4"),))


def test_interdigitated_input_pair_breaks_the_centroid_rule():
    drawn = layout.draw(built(SMALL), with_segment("input", arrange="interdigitated"))
    with pytest.raises(PlacementError, match="common centroid of M1 and M2"):
        layout.check(drawn, miller.PLACEMENT_RULES)


@pytest.mark.parametrize("path", [COMMITTED, SMALL], ids=["committed", "small"])
def test_boundary_starts_at_the_origin(path):
    drawn = drawing(path)[1]
    assert drawn.boundary.p1 == db.Point(0, 0)
    drawn_boundary = [shape.box for shape in drawn.top.shapes(layer(drawn.layout, "prboundary")).each()]
    assert drawn_boundary == [drawn.boundary]


@pytest.mark.parametrize("path", [COMMITTED, SMALL], ids=["committed", "small"])
def test_every_pin_reaches_its_side(path):
    block, drawn = drawing(path)
    labels = {
        shape.text_string: shape.text.position()
        for shape in drawn.top.shapes(drawn.layout.layer(*LABELS["met1"])).each()
        if shape.is_text()
    }
    shapes = [shape.box for shape in drawn.top.shapes(drawn.layout.layer(*PINS["met1"])).each() if shape.is_box()]
    boundary = drawn.boundary
    for pin in block.pins:
        net = pin.net.name
        assert net in labels, f"no met1 label {net}"
        labelled = [shape for shape in shapes if shape.contains(labels[net])]
        assert labelled == [drawn.pins[net]], f"pin {net}"
        shape = labelled[0]
        edges = {
            "left": (shape.left, boundary.left),
            "right": (shape.right, boundary.right),
            "bottom": (shape.bottom, boundary.bottom),
            "top": (shape.top, boundary.top),
        }
        assert edges[pin.side][0] == edges[pin.side][1], f"pin {net} on the {pin.side} side"


def area_limit() -> float:
    rows = [entry for entry in tomllib.loads(LIMITS.read_text())["spec"] if entry.get("name") == "area"]
    assert len(rows) == 1, f"{LIMITS} has {len(rows)} area rows"
    assert rows[0]["unit"] == "um2"
    return rows[0]["max"]


def test_committed_area_is_within_the_limit():
    boundary = drawing(COMMITTED)[1].boundary
    assert boundary.width() * DBU * boundary.height() * DBU < area_limit()


@pytest.mark.parametrize("path", [COMMITTED, SMALL], ids=["committed", "small"])
def test_two_draws_give_the_same_gds(path, tmp_path):
    block = built(path)
    first = layout.write_gds(layout.draw(block, miller.SEGMENTS).layout, tmp_path / "first.gds")

    # GDS time stamps count whole seconds, so the second write waits for the next one
    time.sleep(1.1)
    second = layout.write_gds(layout.draw(block, miller.SEGMENTS).layout, tmp_path / "second.gds")
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize(
    "path, name", [(COMMITTED, "sensor_buffer"), (SMALL, "sensor_buffer"), (SMALL, "buffer_small")], ids=["committed", "small", "renamed"]
)
def test_gds_top_cell_is_the_block(path, name, tmp_path):
    block = built(path, name)
    gds = layout.write_gds(layout.draw(block, miller.SEGMENTS).layout, tmp_path / "block.gds")
    read = db.Layout()
    read.read(str(gds))
    assert [cell.name for cell in read.top_cells()] == [name]


# The build command
def test_build_writes_the_named_cell(tmp_path):
    assert cli.main(["build", str(SMALL), "--name", "buffer_small", "--out", str(tmp_path)]) == 0
    subckt = next(line for line in (tmp_path / "buffer_small.spice").read_text().splitlines() if line.startswith(".subckt"))
    assert subckt.split()[1] == "buffer_small"
    read = db.Layout()
    read.read(str(tmp_path / "buffer_small.gds"))
    assert [cell.name for cell in read.top_cells()] == ["buffer_small"]


def odd_pair(text: str) -> str:
    """The small sizing with M1 and M2 at three fingers of the same width."""
    for name in ("M1", "M2"):
        table = f'[devices.{name}]\nkind = "nfet_01v8"\nw = 4.0\nl = 0.5\nnf = 2\n'
        assert text.count(table) == 1, f"no table of {name}"
        text = text.replace(table, table.replace("w = 4.0", "w = 6.0").replace("nf = 2", "nf = 3"))
    return text


def test_build_refuses_a_floorplan_it_cannot_draw(tmp_path, capsys):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(odd_pair(SMALL.read_text()))
    assert cli.main(["build", str(sizing), "--out", str(tmp_path / "out")]) == 1
    said = capsys.readouterr().err
    assert said.startswith(f"ondel build: {sizing}: device M1: nf = 3 is odd"), said
    assert not list(tmp_path.rglob("*.gds"))


def test_build_refuses_a_block_that_breaks_a_rule(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(miller, "SEGMENTS", with_segment("input", arrange="interdigitated"))
    assert cli.main(["build", str(SMALL), "--out", str(tmp_path)]) == 1
    assert "common centroid of M1 and M2" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.gds"))


# Cases the floorplan refuses since the first tests
@pytest.mark.parametrize("units", [0, 1, 3])
def test_centroid_of_odd_units_is_refused(units):
    with pytest.raises(PlacementError, match="unit"):
        floorplan.pair_order(units, "centroid")


def test_dummies_given_twice_are_refused():
    placed = [Placed("MDI1", "MDI1", 0, 1), Placed("M1", "M1", 1, 1), Placed("MDI1b", "MDI1", 2, 1)]
    with pytest.raises(PlacementError, match="two different dummies"):
        check_dummies(placed, ("M1",), ("MDI1", "MDI1"))


@pytest.mark.parametrize("order", [(True, False), (False, True)], ids=["second_along_y", "first_along_y"])
def test_every_island_of_a_resistor_is_held_to_its_orientation(order):
    placed = [
        Placed("RB_1", "RB", 0, 1, 3, True),
        Placed("RB_2", "RB", 5, 1, 3, order[0]),
        Placed("RZ", "RZ", 10, 1, 3, order[1]),
    ]
    with pytest.raises(PlacementError, match="one runs along x"):
        check_orientation(placed, "RB", "RZ")
