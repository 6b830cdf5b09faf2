import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ondel import bench, characterise
from ondel.characterise import CharacteriseError, Corner, Sweep
from ondel.description import Device, Net

ROOT = Path(__file__).parents[1]
TABLES = ROOT / "build" / "char"
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def tables() -> Path:
    if not (TABLES / characterise.mos_table_name("nfet_01v8", 1.0, "tt", 27)).is_file():
        pytest.fail(f"no characterisation tables in {TABLES}: run make characterise first")
    return TABLES


def simulate(text: str, folder: Path) -> dict[str, float]:
    """Run a small deck and read its 'name = value' lines."""
    deck = folder / "deck.spice"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


def kit_deck(body: str, section: str = "tt", temp: float = 27) -> str:
    return f"* ondel test\n.lib {characterise.library_path()} {section}\n.option temp={temp}\n{body}\n.end\n"


# One device at one bias, W = 5 um, as the sweep draws it
NFET = "x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57\n"


def test_gamma_omega_t_from_the_operating_point(tables, tmp_path):
    device = "@m.x1.msky130_fd_pr__nfet_01v8"
    values = simulate(
        kit_deck(
            "vg g 0 0.8\nvd d 0 0.9\n" + NFET + ".control\nset num_threads=1\nop\n"
            + "".join(f"let {name} = {device}[{name}]\nprint {name}\n" for name in ("id", "gm", "cgg", "cgso", "cgdo"))
            + ".endc"
        ),
        tmp_path,
    )
    # Gamma*omega_T = gm^2 / (I_D * (cgg + cgso + cgdo)), the overlaps counted in C_gg
    by_hand = values["gm"] ** 2 / (values["id"] * (values["cgg"] + values["cgso"] + values["cgdo"]))
    curve = characterise.load_mos(tables, "nfet_01v8", 1.0, "tt", 27).curve(0.9)
    assert curve.gamma(0.8) * curve.omega_t(0.8) == pytest.approx(by_hand, rel=1e-3)


def test_gate_and_drain_capacitance_against_ac(tables, tmp_path):
    # 1 V of AC on one terminal, the other held by its DC source; C = Im(I) / omega
    hertz = 1e6
    body = (
        "vg g 0 dc 0.8 ac {gate}\nvd d 0 dc 0.9 ac {drain}\n" + NFET
        + ".control\nset num_threads=1\nac lin 1 {hertz} {hertz}\nlet c = abs(imag({source}#branch))/(2*pi*{hertz})\nprint c\n.endc"
    )
    gate = simulate(kit_deck(body.format(gate=1, drain=0, hertz=hertz, source="vg")), tmp_path)["c"]
    drain = simulate(kit_deck(body.format(gate=0, drain=1, hertz=hertz, source="vd")), tmp_path)["c"]

    table = characterise.load_mos(tables, "nfet_01v8", 1.0, "tt", 27)
    at = int(np.argmin(np.abs(table.vgs - 0.8)))
    assert table.figure("cgg_total", 0.9)[at] == pytest.approx(gate, rel=0.02)
    assert table.figure("cdd_total", 0.9)[at] == pytest.approx(drain, rel=0.03)
    # BSIM4's own cdd is the intrinsic part, far below the drain's real load
    assert abs(table.figure("cgdo", 0.9)[at] + table.figure("capbd", 0.9)[at]) > 100 * 1e-18


def test_resistor_per_micrometre(tables, tmp_path):
    # Model card at the typical corner: rs = 2000 Ohm per square over weff = w - 0.056 um
    resistor = characterise.load_resistor(tables, "typical")
    assert resistor.ohms_per_um(1.41) == pytest.approx(2000 / (1.41 - 0.056), rel=1e-3)
    # 0.35 um reads 2.58 kOhm per drawn square, not 2 kOhm
    assert resistor.ohms_per_um(0.35) * 0.35 == pytest.approx(2580, rel=0.01)

    values = simulate(
        kit_deck("vr r 0 0.1\nx1 r 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=7.3\n.control\nop\nlet r = -0.1/vr#branch\nprint r\n.endc"),
        tmp_path,
    )
    assert resistor.resistance(1.41, 7.3) == pytest.approx(values["r"], rel=2e-3)


def test_mim_against_its_area(tables):
    # 2 fF/um2 over the plate grown by 0.15 um on each axis
    mim = characterise.load_mim(tables, "typical")
    assert mim.capacitance(25, 25) == pytest.approx(2e-15 * 25.15**2, rel=1e-3)
    assert characterise.load_mim(tables, "high").capacitance(25, 25) > mim.capacitance(25, 25)
    assert characterise.load_mim(tables, "low").capacitance(25, 25) < mim.capacitance(25, 25)


def test_resistor_corners_in_order(tables):
    low, typical, high = (characterise.load_resistor(tables, corner) for corner in ("low", "typical", "high"))
    assert low.ohms_per_um(0.35) < typical.ohms_per_um(0.35) < high.ohms_per_um(0.35)


def test_every_corner_and_temperature_has_its_tables(tables):
    sweep = Sweep()
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        for device in sweep.devices:
            for length in sweep.lengths:
                for temp in sweep.temperatures:
                    characterise.load_mos(tables, device, length, corner, temp)


def test_v_hat_of_the_input_device(tables):
    from ondel.method import v_hat

    # The plan's first pass: about 0.81 V and 3e11 1/s for nfet_01v8 at L = 0.5 um, tt, 27 C
    vgs, peak = v_hat(characterise.load_mos(tables, "nfet_01v8", 0.5, "tt", 27).curve(0.9))
    assert vgs == pytest.approx(0.81, abs=0.03)
    assert peak == pytest.approx(3.0e11, rel=0.15)


def test_pfet_figures_are_magnitudes(tables):
    table = characterise.load_mos(tables, "pfet_01v8", 1.0, "tt", 27)
    for name in ("id", "gm", "gds", "gamma", "omega_t"):
        assert np.all(table.figure(name, 0.25)[table.vgs > 0.9] > 0), name


# Failures

def test_an_unknown_library_section_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="ngspice failed at corner nokit"):
        characterise.run_corner(Corner("nokit", "nokit", True), Sweep(lengths=(1.0,), temperatures=(27,)), tmp_path)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharacteriseError, match="no model library"):
        characterise.characterise(tmp_path / "out", corners=["tt"])
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CharacteriseError, match="PDK_ROOT is not set"):
        characterise.library_path()


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="no corner named nokit"):
        characterise.characterise(tmp_path, corners=["nokit"])


def test_one_corner_runs_and_reports(tmp_path):
    said = []
    sweep = Sweep(devices=("nfet_01v8",), lengths=(1.0,), temperatures=(27,), vds=(0.9,))
    results = characterise.characterise(tmp_path, corners=["ss"], sweep=sweep, report=said.append)
    assert [result.corner for result in results] == ["ss"]
    assert said[-1].startswith("characterise: ss done in")
    folder = tmp_path / "run" / "ss"
    assert (folder / "deck.spice").read_text().count("set num_threads=1") == 1
    assert (folder / ".spiceinit").read_text() == characterise.SPICEINIT
    assert {"set ngbehavior=hsa", "set num_threads=1"} <= set((folder / ".spiceinit").read_text().splitlines())
    assert "Compatibility modes selected: hs a" in (folder / "ngspice.log").read_text()
    table = characterise.load_mos(tmp_path, "nfet_01v8", 1.0, "ss", 27)
    assert table.vds.tolist() == [0.9, 0.25]
    assert table.vsb.tolist() == [0.0, 0.2]
    assert table.finger_nf.tolist() == [2, 64]
    assert table.finger_ratio.shape == (2, 1, table.vgs.size)


def test_wrdata_garbled_or_short(tmp_path):
    path = tmp_path / "mos.dat"
    path.write_text(" v-sweep a b\n 0 1 2\n 1 2 3\n")
    assert characterise.read_wrdata(path, ["a", "b"], 2)["b"].tolist() == [2, 3]
    with pytest.raises(CharacteriseError, match="1 rows, expected 2"):
        path.write_text(" v-sweep a b\n 0 1 2\n")
        characterise.read_wrdata(path, ["a", "b"], 2)
    with pytest.raises(CharacteriseError, match="line 3: 2 fields"):
        path.write_text(" v-sweep a b\n 0 1 2\n 1 2\n")
        characterise.read_wrdata(path, ["a", "b"], 2)
    with pytest.raises(CharacteriseError, match="could not convert"):
        path.write_text(" v-sweep a b\n 0 1 2\n 1 2 x\n")
        characterise.read_wrdata(path, ["a", "b"], 2)
    with pytest.raises(CharacteriseError, match="column 2 is c, expected b"):
        path.write_text(" v-sweep a c\n 0 1 2\n")
        characterise.read_wrdata(path, ["a", "b"], 1)
    with pytest.raises(CharacteriseError, match="not finite"):
        path.write_text(" v-sweep a b\n 0 1 nan\n")
        characterise.read_wrdata(path, ["a", "b"], 1)
    with pytest.raises(CharacteriseError, match="wrote no such file"):
        characterise.read_wrdata(tmp_path / "none.dat", ["a"], 1)


def test_a_missing_truncated_or_garbled_table_fails(tables, tmp_path):
    name = characterise.mos_table_name("nfet_01v8", 1.0, "tt", 27)
    with pytest.raises(CharacteriseError, match="run ondel characterise"):
        characterise.load_mos(tmp_path, "nfet_01v8", 1.0, "tt", 27)

    data = (tables / name).read_bytes()
    (tmp_path / name).write_bytes(data[: len(data) // 2])
    with pytest.raises(CharacteriseError, match="not a readable table"):
        characterise.load_mos(tmp_path, "nfet_01v8", 1.0, "tt", 27)

    (tmp_path / name).write_text((CASES / "characterise_not_a_table.txt").read_text())
    with pytest.raises(CharacteriseError, match="not a readable table"):
        characterise.load_mos(tmp_path, "nfet_01v8", 1.0, "tt", 27)

    with np.load(tables / name) as archive:
        content = {key: archive[key] for key in archive.files}
    broken = dict(content, gm=content["gm"][:, :-1])
    np.savez(tmp_path / name, **broken)
    with pytest.raises(CharacteriseError, match="gm has shape"):
        characterise.load_mos(tmp_path, "nfet_01v8", 1.0, "tt", 27)

    broken = {key: value for key, value in content.items() if key != "capbd"}
    np.savez(tmp_path / name, **broken)
    with pytest.raises(CharacteriseError, match="no capbd"):
        characterise.load_mos(tmp_path, "nfet_01v8", 1.0, "tt", 27)

    gm = content["gm"].copy()
    gm[0, 100] = np.nan
    np.savez(tmp_path / name, **dict(content, gm=gm))
    with pytest.raises(CharacteriseError, match="gm holds a value that is not finite"):
        characterise.load_mos(tmp_path, "nfet_01v8", 1.0, "tt", 27)

    np.savez(tmp_path / name, **dict(content, vgs=content["vgs"][::-1]))
    with pytest.raises(CharacteriseError, match="not an increasing sweep"):
        characterise.load_mos(tmp_path, "nfet_01v8", 1.0, "tt", 27)

    # A table filed under another device's name
    np.savez(tmp_path / name, **dict(content, device=np.array("pfet_01v8")))
    with pytest.raises(CharacteriseError, match="the table holds pfet_01v8"):
        characterise.load_mos(tmp_path, "nfet_01v8", 1.0, "tt", 27)


def test_a_sweep_that_was_not_run_is_refused(tables):
    table = characterise.load_mos(tables, "nfet_01v8", 1.0, "tt", 27)
    with pytest.raises(CharacteriseError, match="no sweep at V_DS = 0.7 V"):
        table.curve(0.7)


def test_passive_tables_refuse_what_they_do_not_hold(tables, tmp_path):
    resistor = characterise.load_resistor(tables, "typical")
    with pytest.raises(CharacteriseError, match="no res_xhigh_po of width 1 um"):
        resistor.ohms_per_um(1.0)
    with pytest.raises(CharacteriseError, match="no sweep at 0 C"):
        resistor.ohms_per_um(1.41, temp=0)
    with pytest.raises(CharacteriseError, match="below the heads"):
        resistor.length_for(1.41, 10.0)
    with pytest.raises(CharacteriseError, match="run ondel characterise"):
        characterise.load_mim(tmp_path, "typical")
    shutil.copy(tables / characterise.passive_table_name("cap_mim_m3_1", "typical"), tmp_path / "x.npz")
    with np.load(tmp_path / "x.npz") as archive:
        content = {key: archive[key] for key in archive.files}
    np.savez(tmp_path / characterise.passive_table_name("cap_mim_m3_1", "typical"), **dict(content, per_area=-content["per_area"]))
    with pytest.raises(CharacteriseError, match="not positive"):
        characterise.load_mim(tmp_path, "typical")


def test_length_for_inverts_resistance(tables):
    resistor = characterise.load_resistor(tables, "high")
    length = resistor.length_for(0.35, 55e3, temp=-40)
    assert resistor.resistance(0.35, length, temp=-40) == pytest.approx(55e3)


def test_ngspice_drops_the_resistor_temperature_coefficient(tables):
    # The card gives tc1 near -2.5e-3/K, so 165 K would move it by about 40%
    resistor = characterise.load_resistor(tables, "typical")
    assert math.isclose(resistor.ohms_per_um(0.35, 125), resistor.ohms_per_um(0.35, -40), rel_tol=1e-3)


def test_characterise_command_fails_when_ngspice_fails(monkeypatch, tmp_path, capsys):
    from ondel import cli

    # A kit whose tt section includes a file that is not there
    library = tmp_path / "kit" / characterise.LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(".lib tt\n.include nowhere.spice\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    assert cli.main(["characterise", "--out", str(tmp_path / "out"), "--corners", "tt", "--jobs", "1"]) == 1
    said = capsys.readouterr()
    assert "ngspice failed at corner tt" in said.err
    assert "characterise: tt failed" in said.out


# Fingers

def test_finger_devices_carry_the_netlist_junctions():
    text = characterise.deck(characterise.CORNERS["tt"], Sweep(devices=("nfet_01v8",), lengths=(4.0,)), Path("kit.lib"))
    for nf, name in ((1, "xnfet_01v8_0"), (2, "xnfet_01v8_0_f2"), (64, "xnfet_01v8_0_f64")):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        fields = dict(field.split("=") for field in line.split()[6:])
        drawn = Device("M1", "nfet_01v8", {t: Net(t) for t in "dgsb"}, 5.0 * nf, 4.0, nf)
        assert float(fields["w"]) == drawn.w and int(fields["nf"]) == nf
        for key, value in drawn.junctions.items():
            assert float(fields[key]) == pytest.approx(value, rel=1e-4), (nf, key)


def test_finger_ratio_of_the_currents():
    single = np.array([[1e-6, 2e-6, 4e-6]])
    currents = np.array([[[1.9e-6, 4e-6, 8.4e-6]], [[6.4e-5, 1.28e-4, 2.56e-4]]])
    ratio = characterise.per_finger_ratio((2, 32), currents, single, "here")
    assert ratio[:, 0] == pytest.approx(np.array([[0.95, 1.0, 1.05], [2.0, 2.0, 2.0]]))
    # pfet currents are negative
    assert characterise.per_finger_ratio((2, 32), -currents, -single, "here") == pytest.approx(ratio)


@pytest.mark.parametrize("counts, change, says", [
    ((2, 32), lambda currents, single: (currents, single * np.array([1.0, 0.0, 1.0])), "here: the finger ratio is not finite"),
    ((2, 32), lambda currents, single: (currents * 0, single), "here: the finger ratio is not finite"),
    ((2, 32), lambda currents, single: (currents[:, :, :2], single), "finger currents for 2 finger counts"),
    ((2,), lambda currents, single: (currents, single), "finger currents for 1 finger counts"),
    ((1, 32), lambda currents, single: (currents, single), r"finger_nf \[1, 32\] is not a rising list"),
    ((32, 2), lambda currents, single: (currents, single), r"finger_nf \[32, 2\] is not a rising list"),
    ((), lambda currents, single: (currents, single), "expected one finger count or more"),
])
def test_finger_ratio_refuses_what_it_cannot_divide(counts, change, says):
    currents, single = change(np.ones((2, 1, 3)), np.ones((1, 3)))
    with pytest.raises(CharacteriseError, match=says):
        characterise.per_finger_ratio(counts, currents, single, "here")


def content(tables: Path) -> dict[str, np.ndarray]:
    with np.load(tables / characterise.mos_table_name("nfet_01v8", 4.0, "sf", 27)) as archive:
        return {key: archive[key] for key in archive.files}


def changed(key: str, value):
    return lambda table: {**table, key: value(table[key])}


def dropped(key: str):
    return lambda table: {name: value for name, value in table.items() if name != key}


def poked(value: float):
    def poke(ratio: np.ndarray) -> np.ndarray:
        ratio = ratio.copy()
        ratio[1, 2, 40] = value
        return ratio
    return changed("finger_ratio", poke)


@pytest.mark.parametrize("change, says", [
    (dropped("finger_nf"), "no finger_nf in the table"),
    (dropped("finger_ratio"), "no finger_ratio in the table"),
    (changed("finger_ratio", lambda ratio: ratio[:, :, :-1]), r"finger_ratio has shape \(2, 5, 180\), expected \(2, 5, 181\)"),
    (changed("finger_ratio", lambda ratio: ratio[:1]), r"finger_ratio has shape \(1, 5, 181\), expected \(2, 5, 181\)"),
    (changed("finger_ratio", lambda ratio: ratio.astype(str)), "finger_ratio holds a value that is not finite and positive"),
    (poked(np.nan), "finger_ratio holds a value that is not finite and positive"),
    (poked(0.0), "finger_ratio holds a value that is not finite and positive"),
    (poked(-0.97), "finger_ratio holds a value that is not finite and positive"),
    (changed("finger_nf", lambda counts: np.array([1, 64])), r"finger_nf \[1, 64\] is not a rising list of whole numbers from 2"),
    (changed("finger_nf", lambda counts: np.array([64, 2])), r"finger_nf \[64, 2\] is not a rising list"),
    (changed("finger_nf", lambda counts: np.array([2.5, 64])), r"finger_nf \[2.5, 64.0\] is not a rising list"),
    (changed("finger_nf", lambda counts: np.array([[2, 64]])), r"finger_nf has shape \(1, 2\)"),
    (changed("finger_nf", lambda counts: np.array(["2", "64"])), r"finger_nf has shape \(2,\)"),
])
def test_a_table_without_a_usable_finger_ratio_is_refused_by_name(tables, tmp_path, change, says):
    name = characterise.mos_table_name("nfet_01v8", 4.0, "sf", 27)
    np.savez(tmp_path / name, **change(content(tables)))
    with pytest.raises(CharacteriseError, match=says) as refused:
        characterise.load_mos(tmp_path, "nfet_01v8", 4.0, "sf", 27)
    assert str(refused.value).startswith(f"{tmp_path / name}: ")


def test_finger_ratio_just_inside_its_limits_loads(tables, tmp_path):
    name = characterise.mos_table_name("nfet_01v8", 4.0, "sf", 27)
    np.savez(tmp_path / name, **poked(1e-30)(changed("finger_nf", lambda counts: np.array([2, 3]))(content(tables))))
    table = characterise.load_mos(tmp_path, "nfet_01v8", 4.0, "sf", 27)
    assert table.finger_nf.tolist() == [2, 3]
    assert table.finger_ratio[1, 2, 40] == 1e-30


def without_hsa() -> str:
    lines = characterise.SPICEINIT.splitlines()
    assert "set ngbehavior=hsa" in lines
    return "".join(line + "\n" for line in lines if line != "set ngbehavior=hsa")


def test_hsa_moves_the_fingers_and_not_the_lone_finger(tmp_path):
    # sf, 27 C: the same deck with and without signoff's ngspice mode
    params = {"gate": "0.534", "drain": "0.99", "fingers": "78"}
    text = bench.render(CASES / "finger_shift.spice", [], process="sf", temp=27, params=params)
    found = {}
    for mode, spiceinit in (("hsa", characterise.SPICEINIT), ("plain", without_hsa())):
        folder = tmp_path / mode
        folder.mkdir()
        (folder / "fingers.spice").write_text(text)
        (folder / ".spiceinit").write_text(spiceinit)
        done = subprocess.run(["ngspice", "-b", "fingers.spice"], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        assert ("Compatibility modes selected: hs a" in done.stdout) == (mode == "hsa")
        found[mode] = bench.figures(done.stdout)
    assert found["hsa"]["single_ua"] == pytest.approx(found["plain"]["single_ua"], rel=1e-6)
    assert abs(found["hsa"]["many_ua"] / found["plain"]["many_ua"] - 1) > 0.01
