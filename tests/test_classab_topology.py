import re
from pathlib import Path

import pytest

from ondel import bench, cli, netlist, topologies
from ondel.description import DescriptionError
from ondel.topologies import SizingError, classab, miller

CASES = Path(__file__).parent / "cases"
CASE = CASES / "classab_sizing.toml"
DECK = CASES / "classab_buffer_op.spice"
SAID = "wrote {} only, as the classab topology has no layout in this release\n"
DUMMIES = {
    "pinput": ("MDP1", "MDP2"), "ninput": ("MDN1", "MDN2"), "switch": ("MDW1", "MDW2"), "sink": ("MDK1", "MDK2"),
    "core": ("MDC1", "MDC2"), "beta": ("MDB1", "MDB2"), "pcascode": ("MDPC1", "MDPC2"), "ncascode": ("MDNC1", "MDNC2"),
    "abp": ("MDAP1", "MDAP2"), "abn": ("MDAN1", "MDAN2"), "pout": ("MDOP1", "MDOP2"), "nout": ("MDON1", "MDON2"),
}


def case_block():
    return classab.build(classab.load_sizing(CASE))


def lines_of(text: str) -> dict[str, str]:
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


# Editing the case, one table at a time
def tables(text: str) -> list[str]:
    return re.split(r"(?m)^(?=\[)", text)


def with_key(device: str, key: str, value: str | None, text: str | None = None) -> str:
    """The case with key set to a TOML value in one device's table, or taken out for None."""
    text = CASE.read_text() if text is None else text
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
    return "".join(table for table in tables(CASE.read_text()) if not table.startswith(f"[devices.{device}]"))


def load(tmp_path: Path, text: str):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return classab.build(classab.load_sizing(path))


# The case's netlist
def test_case_holds_every_part_in_order():
    sizing = classab.load_sizing(CASE)
    assert sizing["block"] == "classab_buffer"
    assert tuple(sizing["devices"]) == tuple(classab.PARTS)
    names = [device.name for device in case_block().devices]
    assert names[:len(classab.PARTS)] == list(classab.PARTS)
    assert names[len(classab.PARTS):] == [name for pair in DUMMIES.values() for name in pair]


def test_lines_of_a_few_devices():
    lines = lines_of(netlist.subckt(case_block()))
    assert lines["XMB2"] == "XMB2 pbias ncore nsrc vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=5.7 as=7.125 pd=42.28 ps=52.85"
    assert lines["XRV"] == "XRV vg vss vss sky130_fd_pr__res_xhigh_po_1p41 L=100"
    assert lines["XMSW"] == "XMSW sw vsw ptail vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4 ad=2.85 as=4.275 pd=21.14 ps=31.71"
    assert lines["XMABN"] == "XMABN pg vabn ng vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.57 as=0.57 pd=4.57 ps=4.57"
    assert lines["XMN4"] == "XMN4 br mb vss vss sky130_fd_pr__nfet_01v8 W=18 L=4 nf=2 ad=2.565 as=5.13 pd=18.57 ps=37.14"
    assert lines["XMOP"] == "XMOP out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=8 ad=5.7 as=7.125 pd=42.28 ps=52.85"
    assert lines["XCC2"] == "XCC2 c2 out sky130_fd_pr__cap_mim_m3_1 W=18 L=18"
    assert lines["XRZ1"] == "XRZ1 pg c1 vss sky130_fd_pr__res_xhigh_po_1p41 L=5"


def test_subckt_line_and_pins_are_miller_ones():
    text = netlist.subckt(case_block())
    assert ".subckt classab_buffer inp inn out vdd vss" in text.splitlines()
    assert [(pin.net.name, pin.direction, pin.side) for pin in case_block().pins] == [
        (pin.net.name, pin.direction, pin.side) for pin in miller.build(miller.load_sizing(CASES / "sizing_small.toml")).pins]


def test_no_line_carries_m():
    assert not re.search(r"\bm\s*=", netlist.subckt(case_block()), re.IGNORECASE)


def test_every_group_shares_kind_length_and_finger_width():
    groups: dict[str, set] = {}
    for device in case_block().devices:
        if device.group:
            groups.setdefault(device.group, set()).add((device.kind, device.l, round(device.finger_width, 6)))
    assert groups == {
        "beta": {("nfet_01v8", 2.0, 5.0)},
        "core": {("pfet_01v8", 4.0, 5.0)},
        "vgs": {("nfet_01v8", 2.0, 5.0)},
        "vref": {("pfet_01v8_lvt", 4.0, 5.0)},
        "pout": {("pfet_01v8_lvt", 0.5, 5.0)},
        "abp": {("pfet_01v8_lvt", 1.0, 4.0)},
        "nout": {("nfet_01v8_lvt", 0.5, 5.0)},
        "abn": {("nfet_01v8_lvt", 1.0, 2.0)},
        "pinput": {("pfet_01v8_lvt", 1.0, 5.0)},
        "switch": {("nfet_01v8_lvt", 2.0, 4.0)},
        "ninput": {("nfet_01v8_lvt", 1.0, 4.0)},
        "sink": {("nfet_01v8", 4.0, 9.0)},
        "pcascode": {("pfet_01v8_lvt", 1.0, 5.0)},
        "ncascode": {("nfet_01v8_lvt", 1.0, 5.0)},
    }


def test_dummies_carry_their_group_and_sit_on_the_rail():
    devices = {device.name: device for device in case_block().devices}
    for group, names in DUMMIES.items():
        first = next(device for device in devices.values() if device.group == group)
        for name in names:
            dummy = devices[name]
            rail = "vss" if dummy.kind.startswith("n") else "vdd"
            assert (dummy.group, dummy.kind, dummy.nf, dummy.l) == (group, first.kind, 1, first.l)
            assert dummy.w == pytest.approx(first.finger_width)
            assert {net.name for net in dummy.terminals.values()} == {rail}
    lines = lines_of(netlist.subckt(case_block()))
    assert lines["XMDK1"] == "XMDK1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=9 L=4 nf=1 ad=2.565 as=2.565 pd=18.57 ps=18.57"
    assert lines["XMDOP2"] == "XMDOP2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57"


def test_reference_groups_have_no_dummies():
    dummies = [device for device in case_block().devices if device.name not in classab.PARTS]
    assert len(dummies) == 24
    assert not {"vgs", "vref"} & {dummy.group for dummy in dummies}


def test_classab_has_no_layout_and_miller_has():
    assert classab.LAYOUT is False and miller.LAYOUT is True
    assert not hasattr(classab, "SEGMENTS") and not hasattr(classab, "PLACEMENT_RULES")


# Sizings the topology refuses
def test_missing_device_is_refused(tmp_path):
    with pytest.raises(SizingError, match=r"sizing\.toml: device MABN is missing"):
        load(tmp_path, without_device("MABN"))


def test_build_refuses_a_sizing_without_a_device():
    sizing = classab.load_sizing(CASE)
    del sizing["devices"]["RZ2"]
    with pytest.raises(SizingError, match=r"^device RZ2 is missing"):
        classab.build(sizing)


def test_unknown_device_is_refused(tmp_path):
    text = CASE.read_text() + '\n[devices.M7]\nkind = "nfet_01v8"\nw = 1.0\nl = 0.5\nnf = 1\n\n# end of sizing.toml\n'
    with pytest.raises(SizingError, match=r"sizing\.toml: device M7 is not in the classab topology"):
        load(tmp_path, text)


@pytest.mark.parametrize(
    "device, key, value, says",
    [
        ("MOP", "kind", '"nfet_01v8_lvt"', r"device MOP: kind = 'nfet_01v8_lvt', but the topology places a pfet_01v8_lvt"),
        ("MP1", "kind", '"pfet_01v8"', r"device MP1: kind = 'pfet_01v8', but the topology places a pfet_01v8_lvt"),
        ("RZ1", "kind", '"cap_mim_m3_1"', r"device RZ1: kind = 'cap_mim_m3_1', but the topology places a res_xhigh_po"),
        ("MV2", "group", '"vgs"', r"device MV2: group = 'vgs', but the topology places it in no group"),
        ("MQS2", "group", '"beta"', r"device MQS2: group = 'beta', but the topology places it in group vgs"),
        ("MON", "nf", None, r"device MON: nf is missing"),
        ("CC1", "nf", "2", r"device CC1: nf is not a known key"),
    ],
)
def test_bad_field_is_refused_with_the_device(tmp_path, device, key, value, says):
    with pytest.raises(SizingError, match=r"sizing\.toml: " + says):
        load(tmp_path, with_key(device, key, value))


@pytest.mark.parametrize(
    "device, key, value, says",
    [
        ("MQS1", "w", "2.5", r"device MQS1: l = 2 um and 2\.5 um fingers, but the beta group has l = 2 um and 5 um fingers from MB1"),
        ("MN4", "l", "4.005", r"device MN4: l = 4\.005 um and 9 um fingers, but the sink group has l = 4 um and 9 um fingers from MN3"),
        ("MP2", "nf", "5", r"device MP2: l = 1 um and 4 um fingers, but the pinput group has l = 1 um and 5 um fingers from MP1"),
        ("MQP1", "w", "2.0", r"device MOP: l = 0\.5 um and 5 um fingers, but the pout group has l = 0\.5 um and 2 um fingers from MQP1"),
        ("MABN", "l", "2.0", r"device MABN: l = 2 um and 2 um fingers, but the abn group has l = 1 um and 2 um fingers from MQN2"),
    ],
)
def test_group_mismatch_is_refused_with_the_device(tmp_path, device, key, value, says):
    with pytest.raises(SizingError, match=says):
        load(tmp_path, with_key(device, key, value))


@pytest.mark.parametrize(
    "device, key, value, says",
    [
        ("RZ2", "w", "0.69", r"device RZ2: w = 0\.69 um, but RZ1 has w = 1\.41 um"),
        ("RZ2", "l", "5.005", r"device RZ2: l = 5\.005 um, but RZ1 has l = 5 um"),
        ("RZ1", "count", "2", r"device RZ2: count = 1, but RZ1 has count = 2"),
        ("CC2", "w", "18.005", r"device CC2: w = 18\.005 um, but CC1 has w = 18 um"),
        ("CC1", "l", "17.995", r"device CC2: l = 18 um, but CC1 has l = 17\.995 um"),
        ("CC2", "count", "2", r"device CC2: count = 2, but CC1 has count = 1"),
        ("RV", "w", "0.69", r"device RV: w = 0\.69 um, but RB has w = 1\.41 um"),
    ],
)
def test_passive_pair_mismatch_is_refused_with_the_device(tmp_path, device, key, value, says):
    with pytest.raises(SizingError, match=says):
        load(tmp_path, with_key(device, key, value))


def test_passive_pairs_changed_together_are_built(tmp_path):
    text = with_key("CC2", "count", "2", with_key("CC1", "count", "2"))
    text = with_key("RZ2", "l", "7.5", with_key("RZ1", "l", "7.5", text))
    devices = {device.name: device for device in load(tmp_path, text).devices}
    assert {"CC1", "CC12", "CC2", "CC22"} <= devices.keys()
    assert devices["RZ1"].l == devices["RZ2"].l == 7.5


def test_kit_rule_comes_before_the_pair_rule(tmp_path):
    with pytest.raises(DescriptionError, match=r"device RZ2: w = 1 um is not a res_xhigh_po width"):
        load(tmp_path, with_key("RZ2", "w", "1.0"))


def test_miller_sizing_is_refused():
    with pytest.raises(SizingError, match=r"sizing_small\.toml: topology = 'miller', but this module builds the classab topology"):
        classab.load_sizing(CASES / "sizing_small.toml")


@pytest.mark.parametrize(
    "text, says",
    [
        (lambda text: text.replace("# end of sizing.toml\n", ""), r"the last line is not '# end of sizing.toml'"),
        (lambda text: with_key("MOP", "w", "40.0.0", text), r"TOML syntax error at line \d+, in device MOP: "),
        (lambda text: with_key("MOP", "w", '"40u"', text), r"device MOP: w = '40u' is not a number"),
    ],
)
def test_garbled_sizing_is_refused(tmp_path, text, says):
    with pytest.raises(SizingError, match=r"sizing\.toml: " + says):
        load(tmp_path, text(CASE.read_text()))


def test_unknown_topology_is_refused_with_the_known_list(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(CASE.read_text().replace('topology = "classab"', 'topology = "nokit"'))
    with pytest.raises(SizingError, match=r"topology = 'nokit' is not a known topology \(known topologies: miller, classab\)$"):
        topologies.topology(path)


def test_case_names_the_classab_module():
    assert topologies.topology(CASE) is classab


# The build command
def test_build_writes_only_the_netlist(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["build", str(CASE), "--out", str(out)]) == 0
    path = out / "classab_buffer.spice"
    assert sorted(item.name for item in out.iterdir()) == ["classab_buffer.spice"]
    assert capsys.readouterr().out == SAID.format(path)

    text = path.read_text()
    assert text.splitlines()[:2] == ["* classab_buffer", "* Written by ondel build from the sizing.toml; do not edit."]
    assert text == netlist.subckt(case_block(), "ondel build from the sizing.toml")


def test_build_names_the_cell_as_asked(tmp_path, capsys):
    assert cli.main(["build", str(CASE), "--name", "probe_ab", "--out", str(tmp_path)]) == 0
    assert ".subckt probe_ab inp inn out vdd vss" in (tmp_path / "probe_ab.spice").read_text().splitlines()


def test_build_reports_a_mismatch_and_writes_nothing(tmp_path, capsys):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(with_key("RZ2", "w", "0.69"))
    assert cli.main(["build", str(sizing), "--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err.startswith(f"ondel build: {sizing}: device RZ2: w = 0.69 um, but RZ1 has w = 1.41 um")
    assert not (tmp_path / "out").exists()


def test_build_that_cannot_write_fails(tmp_path, capsys):
    (tmp_path / "taken").write_text("")
    assert cli.main(["build", str(CASE), "--out", str(tmp_path / "taken" / "out")]) == 1
    assert capsys.readouterr().err.startswith(f"ondel build: cannot write into {tmp_path / 'taken' / 'out'}")


# The built netlist in ngspice
def test_follower_settles_at_its_input(tmp_path):
    assert cli.main(["build", str(CASE), "--out", str(tmp_path)]) == 0
    text = bench.render(DECK, [tmp_path / "classab_buffer.spice"], process="tt", vdd=1.8)
    found = bench.run(text, tmp_path / "op", "op", timeout=120)
    assert abs(found["out_v"] - 0.9) < 0.05, found
