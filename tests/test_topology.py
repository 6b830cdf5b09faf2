import re
from pathlib import Path

import pytest

from ondel import cli, netlist
from ondel.description import DescriptionError
from ondel.topologies import SizingError, miller

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "sizing_small.toml"
LISTED = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "CC", "RZ", "MB1", "MB2", "RB", "MB3", "MB4", "MB5", "MB6", "MS1", "MS2", "MS3", "MS4", "MS5")
DUMMIES = {
    "input": ("MDI1", "MDI2"), "mirror": ("MDM1", "MDM2"), "sink": ("MDS1", "MDS2"),
    "beta": ("MDB1", "MDB2"), "core": ("MDC1", "MDC2"),
}


def parsed(text: str) -> tuple[str, list[tuple[str, tuple[str, ...], str, dict[str, float]]]]:
    """The .subckt line and every instance as name, nets, model and parameters."""
    header, devices = None, []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith(".subckt "):
            header = line
        elif line.startswith(".ends"):
            continue
        elif line.startswith("X"):
            words = line.split()
            models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            assert len(models) == 1, f"line {number}: no kit model in {line!r}"
            model = models[0]
            parameters = {}
            for word in words[model + 1:]:
                key, equals, value = word.partition("=")
                assert equals and value, f"line {number}: {word!r} is not key=value"
                parameters[key] = float(value)
            devices.append((words[0][1:], tuple(words[1:model]), words[model], parameters))
        else:
            raise AssertionError(f"line {number}: cannot parse {line!r}")
    assert header is not None, "no .subckt line"
    return header, devices


def small_netlist() -> str:
    return netlist.subckt(miller.build(miller.load_sizing(SMALL)))


# The small sizing against its netlist written out by hand
def test_small_netlist_matches_the_one_written_out():
    header, devices = parsed(small_netlist())
    expected_header, expected = parsed((CASES / "sensor_buffer_small.spice").read_text())
    assert header == expected_header == ".subckt sensor_buffer inp inn out vdd vss"
    assert len(devices) == len(expected) == 32
    for (name, nets, model, parameters), (want_name, want_nets, want_model, want_parameters) in zip(devices, expected):
        assert (name, nets, model) == (want_name, want_nets, want_model)
        assert parameters.keys() == want_parameters.keys(), name
        assert parameters == pytest.approx(want_parameters, abs=1e-9), name


def test_parser_catches_a_changed_line():
    text = (CASES / "sensor_buffer_small.spice").read_text().replace("XM6 out first", "XM6 first out")
    assert parsed(text)[1] != parsed(small_netlist())[1]


def test_no_line_carries_m():
    text = small_netlist()
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert [line.split()[0] for line in text.splitlines() if line.startswith("XCC")] == ["XCC", "XCC2"]


def test_every_transistor_carries_junctions():
    for name, _, model, parameters in parsed(small_netlist())[1]:
        if "fet" in model:
            assert {"W", "L", "nf", "ad", "as", "pd", "ps"} <= parameters.keys(), name


# Matched groups and their dummies
def test_every_group_shares_length_and_finger_width():
    block = miller.build(miller.load_sizing(SMALL))
    groups: dict[str, set] = {}
    for device in block.devices:
        if device.group:
            groups.setdefault(device.group, set()).add((device.kind, device.l, round(device.finger_width, 6)))
    assert groups == {
        "input": {("nfet_01v8", 0.5, 2.0)},
        "mirror": {("pfet_01v8", 0.5, 1.5)},
        "sink": {("nfet_01v8", 1.0, 1.0)},
        "beta": {("nfet_01v8", 1.0, 1.0)},
        "core": {("pfet_01v8", 1.0, 1.0)},
    }


def test_dummies_carry_their_group_and_sit_on_the_rail():
    devices = {device.name: device for device in miller.build(miller.load_sizing(SMALL)).devices}
    for group, names in DUMMIES.items():
        for name in names:
            dummy = devices[name]
            rail = "vss" if dummy.kind.startswith("n") else "vdd"
            assert dummy.group == group
            assert dummy.nf == 1
            assert {net.name for net in dummy.terminals.values()} == {rail}


def test_pins_and_their_sides():
    block = miller.build(miller.load_sizing(SMALL))
    assert [(pin.net.name, pin.direction, pin.side, pin.layer) for pin in block.pins] == [
        ("inp", "input", "left", "met1"),
        ("inn", "input", "left", "met1"),
        ("out", "output", "right", "met1"),
        ("vdd", "supply", "top", "met1"),
        ("vss", "ground", "bottom", "met1"),
    ]


def test_loaded_sizing_holds_every_listed_device_in_order():
    sizing = miller.load_sizing(SMALL)
    assert sizing["block"] == "sensor_buffer"
    assert tuple(sizing["devices"]) == LISTED
    assert sizing["devices"]["M2"]["group"] == "input"
    assert sizing["devices"]["M6"] == {"kind": "pfet_01v8", "w": 6.0, "l": 0.5, "nf": 3, "group": None}


# Editing the small sizing, one table at a time
def tables(text: str) -> list[str]:
    return re.split(r"(?m)^(?=\[)", text)


def with_key(device: str, key: str, value: str | None, text: str | None = None) -> str:
    """The sizing with key set to a TOML value in one device's table, or taken out for None."""
    text = SMALL.read_text() if text is None else text
    edited = []
    for table in tables(text):
        if table.startswith(f"[devices.{device}]"):
            lines = [line for line in table.splitlines() if not line.startswith(f"{key} =")]
            if value is not None:
                lines.insert(1, f"{key} = {value}")
            table = "\n".join(lines) + "\n\n"
        edited.append(table)
    assert edited != tables(text), f"no table of {device}"
    return "".join(edited)


def without_device(device: str) -> str:
    return "".join(table for table in tables(SMALL.read_text()) if not table.startswith(f"[devices.{device}]"))


def load(tmp_path: Path, text: str):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return miller.build(miller.load_sizing(path))


def test_editing_helpers_leave_the_rest_alone(tmp_path):
    block = load(tmp_path, with_key("M1", "w", "4.0"))
    assert len(block.devices) == 32


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(SizingError, match=r"nowhere[/\\]sizing\.toml: no such file"):
        miller.load_sizing(tmp_path / "nowhere" / "sizing.toml")


def test_truncated_file_names_the_device_it_stopped_in():
    with pytest.raises(SizingError, match=r"sizing_truncated\.toml: TOML syntax error at line \d+, in device M7: "):
        miller.load_sizing(CASES / "sizing_truncated.toml")


def test_syntax_error_inside_a_table_names_that_device(tmp_path):
    with pytest.raises(SizingError, match=r"sizing\.toml: TOML syntax error at line \d+, in device M3: "):
        load(tmp_path, with_key("M3", "l", "0.5.0"))


@pytest.mark.parametrize(
    "device, key, value, says",
    [
        ("M2", "w", '"4u"', r"device M2: w = '4u' is not a number"),
        ("M2", "l", "true", r"device M2: l = True is not a number"),
        ("M5", "nf", "2.5", r"device M5: nf = 2\.5 is not a whole number"),
        ("M5", "nf", "2.0", r"device M5: nf = 2\.0 is not a whole number"),
        ("M5", "nf", "0", r"device M5: nf = 0 must be at least 1"),
        ("CC", "count", "0", r"device CC: count = 0 must be at least 1"),
        ("CC", "count", '"2"', r"device CC: count = '2' is not a whole number"),
        ("M3", "mult", "2", r"device M3: mult is not a known key"),
        ("M3", "m", "2", r"device M3: m is not a known key"),
        ("M3", "count", "2", r"device M3: count is not a known key"),
        ("RZ", "nf", "2", r"device RZ: nf is not a known key"),
        ("M4", "kind", '"nfet_01v8"', r"device M4: kind = 'nfet_01v8', but the topology places a pfet_01v8"),
        ("M6", "group", '"input"', r"device M6: group = 'input', but the topology places it in no group"),
        ("M1", "group", '"sink"', r"device M1: group = 'sink', but the topology places it in group input"),
        ("M1", "l", None, r"device M1: l is missing"),
        ("M1", "nf", None, r"device M1: nf is missing"),
        ("CC", "kind", None, r"device CC: kind is missing"),
    ],
)
def test_bad_field_is_refused_with_file_and_device(tmp_path, device, key, value, says):
    with pytest.raises(SizingError, match=r"sizing\.toml: " + says):
        load(tmp_path, with_key(device, key, value))


# Matching, checked as the block is built
@pytest.mark.parametrize(
    "device, key, value, says",
    [
        ("M7", "l", "2.0", r"device M7: l = 2 um and 1 um fingers, but the sink group has l = 1 um and 1 um fingers from M5"),
        ("M5", "l", "2.0", r"device M7: l = 1 um and 1 um fingers, but the sink group has l = 2 um and 1 um fingers from M5"),
        ("M4", "w", "4.0", r"device M4: l = 0\.5 um and 2 um fingers, but the mirror group has l = 0\.5 um and 1\.5 um fingers from M3"),
        ("M3", "w", "4.0", r"device M4: l = 0\.5 um and 1\.5 um fingers, but the mirror group has l = 0\.5 um and 2 um fingers from M3"),
        ("MB4", "nf", "1", r"device MB4: l = 1 um and 2 um fingers, but the core group has l = 1 um and 1 um fingers from MB3"),
        ("RB", "w", "1.41", r"device RB: w = 1\.41 um, but RZ has w = 0\.69 um"),
        ("RZ", "w", "1.41", r"device RB: w = 0\.69 um, but RZ has w = 1\.41 um"),
    ],
)
def test_mismatch_is_refused_with_the_device(tmp_path, device, key, value, says):
    with pytest.raises(SizingError, match=says):
        load(tmp_path, with_key(device, key, value))


def test_more_fingers_of_the_same_width_match():
    sizing = miller.load_sizing(SMALL)
    sizing["devices"]["M7"] = {**sizing["devices"]["M7"], "w": 4.0, "nf": 4}
    assert next(device for device in miller.build(sizing).devices if device.name == "M7").finger_width == 1.0


def test_build_refuses_a_sizing_without_a_device():
    sizing = miller.load_sizing(SMALL)
    del sizing["devices"]["MS3"]
    with pytest.raises(SizingError, match=r"^device MS3 is missing"):
        miller.build(sizing)


def test_missing_device_is_refused(tmp_path):
    with pytest.raises(SizingError, match=r"sizing\.toml: device M6 is missing"):
        load(tmp_path, without_device("M6"))


def test_unknown_device_is_refused(tmp_path):
    text = SMALL.read_text() + '\n[devices.M99]\nkind = "nfet_01v8"\nw = 1.0\nl = 0.5\nnf = 1\n\n# end of sizing.toml\n'
    with pytest.raises(SizingError, match=r"sizing\.toml: device M99 is not in the miller topology"):
        load(tmp_path, text)


def test_device_that_is_not_a_table_is_refused(tmp_path):
    text = without_device("M1").replace('block = "sensor_buffer"\n', 'block = "sensor_buffer"\ndevices.M1 = 4\n')
    with pytest.raises(SizingError, match=r"sizing\.toml: device M1 is 4, not a table"):
        load(tmp_path, text)


def test_another_block_name_is_the_cell_name(tmp_path):
    block = load(tmp_path, SMALL.read_text().replace('block = "sensor_buffer"', 'block = "probe_buffer"'))
    assert block.name == "probe_buffer"
    assert ".subckt probe_buffer inp inn out vdd vss" in netlist.subckt(block).splitlines()


def test_other_topology_is_refused(tmp_path):
    with pytest.raises(SizingError, match=r"sizing\.toml: topology = 'classab', but this module builds the miller topology"):
        load(tmp_path, SMALL.read_text().replace('topology = "miller"', 'topology = "classab"'))


@pytest.mark.parametrize("name", ["5buffer", "sensor buffer", "7"])
def test_block_that_is_not_an_identifier_is_refused(tmp_path, name):
    text = SMALL.read_text().replace('block = "sensor_buffer"', f'block = "{name}"' if name != "7" else "block = 7")
    with pytest.raises(SizingError, match=r"sizing\.toml: block = .* is not a SPICE identifier"):
        load(tmp_path, text)


def test_sizing_without_devices_is_refused(tmp_path):
    with pytest.raises(SizingError, match=r"sizing\.toml: has no \[devices\] tables"):
        load(tmp_path, 'block = "sensor_buffer"\ntopology = "miller"\n# end of sizing.toml\n')


# Kit rules come from the description itself
@pytest.mark.parametrize(
    "edits, says",
    [
        ((("RZ", "w", "1.0"), ("RB", "w", "1.0")), r"device RZ: w = 1 um is not a res_xhigh_po width"),
        ((("M2", "w", "4.001"),), r"device M2: w = 4\.001 um over 2 fingers is off the 0\.005 um grid"),
        ((("M4", "l", "0.502"),), r"device M4: l = 0\.502 um is off the 0\.005 um grid"),
        ((("MS1", "w", "0.415"),), r"device MS1: w = 0\.415 um is below the pfet_01v8 minimum"),
        ((("CC", "w", "30.005"),), r"device CC: w = 30\.005 um is above the cap_mim_m3_1 maximum"),
    ],
)
def test_kit_rule_is_refused_with_the_device(tmp_path, edits, says):
    text = SMALL.read_text()
    for device, key, value in edits:
        text = with_key(device, key, value, text)
    with pytest.raises(DescriptionError, match=says):
        load(tmp_path, text)


# The build command
@pytest.fixture
def design(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "designs" / "sensor_buffer"
    folder.mkdir(parents=True)
    (folder / "sizing.toml").write_text(SMALL.read_text())
    return folder


def test_build_writes_the_same_netlist_twice(design, tmp_path):
    assert cli.main(["build", "designs/sensor_buffer"]) == 0
    path = tmp_path / "build" / "sensor_buffer" / "sensor_buffer.spice"
    first = path.read_bytes()
    path.unlink()
    assert cli.main(["build", "designs/sensor_buffer/"]) == 0
    assert path.read_bytes() == first

    lines = first.decode().splitlines()
    assert lines[1] == "* Written by ondel build from the sizing.toml of ondel size; do not edit."
    assert parsed(first.decode()) == parsed(small_netlist())


def test_build_says_the_same_wherever_the_sizing_sits(design, tmp_path):
    assert cli.main(["build", str(design), "--out", "elsewhere"]) == 0
    lines = (tmp_path / "elsewhere" / "sensor_buffer.spice").read_text().splitlines()
    assert lines[1] == "* Written by ondel build from the sizing.toml of ondel size; do not edit."


def test_build_without_a_sizing_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["build", "nowhere"]) == 1
    assert capsys.readouterr().err == "ondel build: nowhere/sizing.toml: no such file\n"
    assert not (tmp_path / "build").exists()


def test_build_reports_a_kit_rule_with_the_file(design, capsys):
    sizing = design / "sizing.toml"
    sizing.write_text(with_key("RB", "w", "1.0", with_key("RZ", "w", "1.0")))
    assert cli.main(["build", "designs/sensor_buffer"]) == 1
    said = capsys.readouterr().err
    assert said.startswith("ondel build: designs/sensor_buffer/sizing.toml: device RZ: w = 1 um is not")


def test_build_reports_a_mismatch_with_the_file(design, capsys):
    sizing = design / "sizing.toml"
    sizing.write_text(with_key("M2", "l", "1.0"))
    assert cli.main(["build", "designs/sensor_buffer"]) == 1
    said = capsys.readouterr().err
    assert said.startswith("ondel build: designs/sensor_buffer/sizing.toml: device M2: l = 1 um and 2 um fingers")


def test_build_names_the_cell_after_the_block(design, tmp_path):
    sizing = design / "sizing.toml"
    sizing.write_text(sizing.read_text().replace('block = "sensor_buffer"', 'block = "probe_buffer"'))
    assert cli.main(["build", "designs/sensor_buffer"]) == 0
    path = tmp_path / "build" / "probe_buffer" / "probe_buffer.spice"
    assert ".subckt probe_buffer inp inn out vdd vss" in path.read_text().splitlines()


def test_build_refuses_an_unknown_topology(design, capsys):
    sizing = design / "sizing.toml"
    sizing.write_text(sizing.read_text().replace('topology = "miller"', 'topology = "nokit"'))
    assert cli.main(["build", "designs/sensor_buffer"]) == 1
    said = capsys.readouterr().err
    assert "topology = 'nokit' is not a known topology (known topologies: miller, classab)" in said
    assert not (design.parent.parent / "build").exists()


def test_build_refuses_a_sizing_without_a_topology(design, capsys):
    sizing = design / "sizing.toml"
    sizing.write_text(sizing.read_text().replace('topology = "miller"\n', ""))
    assert cli.main(["build", "designs/sensor_buffer"]) == 1
    assert capsys.readouterr().err == ("ondel build: designs/sensor_buffer/sizing.toml: names no topology "
                                       "(known topologies: miller, classab)\n")


# Kinds of the input pair
COMMITTED = Path(__file__).parents[1] / "designs" / "sensor_buffer" / "sizing.toml"


def lvt_pair() -> str:
    return with_key("M2", "kind", '"nfet_01v8_lvt"', with_key("M1", "kind", '"nfet_01v8_lvt"'))


def test_input_pair_may_be_lvt(tmp_path):
    devices = {device.name: device for device in load(tmp_path, lvt_pair()).devices}
    assert devices["M1"].kind == devices["M2"].kind == "nfet_01v8_lvt"
    assert devices["M5"].kind == devices["MB1"].kind == "nfet_01v8"


def test_committed_design_has_an_lvt_input_pair():
    block = miller.build(miller.load_sizing(COMMITTED))
    kinds = {device.name: device.kind for device in block.devices}
    assert kinds["M1"] == kinds["M2"] == kinds["MDI1"] == kinds["MDI2"] == "nfet_01v8_lvt"
    assert {kind for name, kind in kinds.items() if name not in ("M1", "M2", "MDI1", "MDI2")} == {
        "nfet_01v8", "pfet_01v8", "cap_mim_m3_1", "res_xhigh_po"}
    models = {name: model for name, _, model, _ in parsed(netlist.subckt(block))[1]}
    assert models["M1"] == models["M2"] == models["MDI1"] == "sky130_fd_pr__nfet_01v8_lvt"


@pytest.mark.parametrize("device", ["M1", "M2"])
@pytest.mark.parametrize("kind", ["pfet_01v8", "pfet_01v8_lvt"])
def test_pfet_input_is_refused_with_the_device(tmp_path, device, kind):
    says = rf"sizing\.toml: device {device}: kind = '{kind}', but the topology places a nfet_01v8 or nfet_01v8_lvt"
    with pytest.raises(SizingError, match=says):
        load(tmp_path, with_key(device, "kind", f'"{kind}"'))


def test_pfet_pair_is_refused_at_its_first_device(tmp_path):
    text = with_key("M2", "kind", '"pfet_01v8"', with_key("M1", "kind", '"pfet_01v8"'))
    with pytest.raises(SizingError, match=r"device M1: kind = 'pfet_01v8'"):
        load(tmp_path, text)


def test_lvt_outside_the_input_pair_is_refused(tmp_path):
    with pytest.raises(SizingError, match=r"device M5: kind = 'nfet_01v8_lvt', but the topology places a nfet_01v8$"):
        load(tmp_path, with_key("M5", "kind", '"nfet_01v8_lvt"'))


@pytest.mark.parametrize("changed, says", [
    ("M2", r"device M2: a nfet_01v8_lvt, but the input group has nfet_01v8 from M1"),
    ("M1", r"device M2: a nfet_01v8, but the input group has nfet_01v8_lvt from M1"),
])
def test_mixed_input_group_is_refused_with_both_devices(tmp_path, changed, says):
    with pytest.raises(SizingError, match=says):
        load(tmp_path, with_key(changed, "kind", '"nfet_01v8_lvt"'))


def test_build_reports_a_mixed_input_group_with_the_file(design, capsys):
    (design / "sizing.toml").write_text(with_key("M2", "kind", '"nfet_01v8_lvt"'))
    assert cli.main(["build", "designs/sensor_buffer"]) == 1
    said = capsys.readouterr().err
    assert said.startswith("ondel build: designs/sensor_buffer/sizing.toml: device M2: a nfet_01v8_lvt, but the input group")


@pytest.mark.parametrize("lvt", [False, True], ids=["nfet", "lvt"])
def test_dummies_of_the_input_group_carry_the_pair_kind(tmp_path, lvt):
    kind = "nfet_01v8_lvt" if lvt else "nfet_01v8"
    block = load(tmp_path, lvt_pair() if lvt else SMALL.read_text())
    devices = {device.name: device for device in block.devices}
    pair = devices["M1"]
    for name in DUMMIES["input"]:
        dummy = devices[name]
        assert (dummy.kind, dummy.group, dummy.l, dummy.w, dummy.nf) == (kind, "input", pair.l, pair.finger_width, 1)
        assert {net.name for net in dummy.terminals.values()} == {"vss"}
    lines = [line for line in netlist.subckt(block).splitlines() if line.startswith("XMDI")]
    assert len(lines) == 2 and all(line.split()[1:6] == ["vss"] * 4 + [f"sky130_fd_pr__{kind}"] for line in lines)


# The committed sizing, cut short or garbled
COMMITTED = Path(__file__).parents[1] / "designs" / "sensor_buffer" / "sizing.toml"


def build_text(tmp_path: Path, text: str):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return miller.build(miller.load_sizing(path))


def last_device_line(lines: list[str]) -> int:
    """Index of the last line of the last [devices] table."""
    start = max(number for number, line in enumerate(lines) if line.startswith("[devices."))
    end = start
    while end + 1 < len(lines) and lines[end + 1].strip():
        end += 1
    return end


def test_committed_sizing_builds(tmp_path):
    assert len(build_text(tmp_path, COMMITTED.read_text()).devices) == 31


def test_committed_sizing_cut_at_any_line_before_its_last_size_is_refused(tmp_path):
    lines = COMMITTED.read_text().splitlines()
    last = last_device_line(lines)
    assert lines[last].startswith("l = ") and lines[last - 3] == "[devices.RB]"
    for cut in range(last):
        with pytest.raises(SizingError):
            build_text(tmp_path, "\n".join(lines[:cut]) + "\n")


@pytest.mark.parametrize("where", ["inside_the_last_size", "after_the_devices"])
def test_committed_sizing_cut_after_its_devices_is_refused(tmp_path, where):
    text = COMMITTED.read_text()
    lines = text.splitlines()
    last = last_device_line(lines)
    if where == "inside_the_last_size":
        cut = "\n".join(lines[:last]) + "\n" + lines[last][:-2]
    else:
        cut = "\n".join(lines[:last + 1]) + "\n"
    assert cut != text
    with pytest.raises(SizingError):
        build_text(tmp_path, cut)


@pytest.mark.parametrize("old, new, says", [
    ("[[constraint]]\n", "[[constraint]\n", r"TOML syntax error at line \d+"),
    ('at = "every point"', 'at = "every point', r"TOML syntax error at line \d+"),
    ("blocked = []", "blocked = [", r"TOML syntax error at line \d+"),
])
def test_committed_sizing_garbled_past_its_devices_is_refused(tmp_path, old, new, says):
    text = COMMITTED.read_text()
    assert old in text
    with pytest.raises(SizingError, match=says):
        build_text(tmp_path, text.replace(old, new, 1))


def test_committed_sizing_with_a_byte_that_is_not_text_is_refused(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_bytes(COMMITTED.read_bytes().replace(b"[[point]]", b"[[point]]\xff", 1))
    with pytest.raises(SizingError, match="is not UTF-8 text"):
        miller.load_sizing(path)
