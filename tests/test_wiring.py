import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from ondel import cli, wiring
from ondel.layout.block import write_gds
from ondel.layout.tech import DBU, LABELS, box, layer

CASES = Path(__file__).parent / "cases"


def femtofarads(found: wiring.Wiring, name: str) -> float:
    return found.net(name)[1] * 1e15


def test_small_case_sums():
    found = wiring.read(CASES / "wiring_small.spice")
    expected = {"first": 13.0, "out": 202.5, "inp": 1.25, "a_10_20#": 0.5, "VSUBS": 212.25}
    assert {name: pytest.approx(farads * 1e15) for name, farads in found.farads.items()} == expected
    assert found.total * 1e15 == pytest.approx(214.75)
    assert found.capacitors == 5


def test_coupling_counts_on_both_nets_and_once_in_the_total():
    found = wiring.read(CASES / "wiring_coupling.spice")
    assert femtofarads(found, "comp") == pytest.approx(3.0)
    assert femtofarads(found, "first") == pytest.approx(3.0)
    assert found.total * 1e15 == pytest.approx(3.0)


def test_mim_instance_is_not_a_capacitor():
    # X2 is a 10 by 10 um MiM between first and out, about 200 fF if it were counted
    found = wiring.read(CASES / "wiring_small.spice")
    assert femtofarads(found, "first") == pytest.approx(10.5 + 2.5)
    assert femtofarads(found, "out") == pytest.approx(200.0 + 2.5)


def test_continuation_lines():
    found = wiring.read(CASES / "wiring_continuation.spice")
    assert femtofarads(found, "first") == pytest.approx(6.0)
    assert femtofarads(found, "out") == pytest.approx(1.5)
    assert femtofarads(found, "VSUBS") == pytest.approx(4.5)
    assert found.capacitors == 2


def test_net_names_ignore_case():
    found = wiring.read(CASES / "wiring_small.spice")
    assert found.net("vsubs") == ("VSUBS", found.farads["VSUBS"])


@pytest.mark.parametrize("case", ["wiring_order_rising.spice", "wiring_order_falling.spice"])
def test_largest_first(case):
    found = wiring.read(CASES / case)
    assert [name for name, _ in found.largest_first()] == ["VSUBS", "tail", "mirror"]


@pytest.mark.parametrize(
    "text, farads",
    [
        ("1.5f", 1.5e-15),
        ("1.5fF", 1.5e-15),
        ("1.5F", 1.5e-15),
        ("0.2p", 0.2e-12),
        ("500a", 500e-18),
        ("3n", 3e-9),
        ("1u", 1e-6),
        ("2m", 2e-3),
        ("1meg", 1e6),
        ("1.25e-15", 1.25e-15),
        (".5f", 0.5e-15),
    ],
)
def test_values(text, farads):
    assert wiring.value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["1.2xf", "f", "", "1.2.3f", "fF1", "{cw}"])
def test_garbled_values(text):
    assert wiring.value(text) is None


def test_missing_file_is_refused(tmp_path):
    missing = tmp_path / "nowhere.spice"
    with pytest.raises(wiring.WiringError, match=re.escape(str(missing))):
        wiring.read(missing)


def test_garbled_value_is_refused_with_its_line():
    with pytest.raises(wiring.WiringError, match=r"wiring_garbled\.spice:5: .*'1\.2xf'.*C1 first VSUBS 1\.2xf"):
        wiring.read(CASES / "wiring_garbled.spice")


def test_unknown_net_is_refused_by_name():
    found = wiring.read(CASES / "wiring_small.spice")
    with pytest.raises(wiring.WiringError, match=r"no net tail in"):
        found.net("tail")


def test_netlist_without_capacitors_is_refused():
    with pytest.raises(wiring.WiringError, match=r"wiring_no_capacitor\.spice: no capacitor"):
        wiring.read(CASES / "wiring_no_capacitor.spice")


def test_capacitors_in_two_subcircuits_are_refused():
    with pytest.raises(wiring.WiringError, match=r"more than one subcircuit \(inner, outer\)"):
        wiring.read(CASES / "wiring_two_subcircuits.spice")


def test_command_prints_the_nets_asked_for(capsys):
    assert cli.main(["wiring", str(CASES / "wiring_small.spice"), "--nets", "out,first"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["out", "202.50"]
    assert lines[2].split() == ["first", "13.00"]
    assert lines[-1] == "total 214.75 fF in 5 capacitors"
    assert len(lines) == 4


def test_command_prints_every_net_largest_first(capsys):
    assert cli.main(["wiring", str(CASES / "wiring_order_rising.spice")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines[1:-1]] == ["VSUBS", "tail", "mirror"]


def test_command_refuses_an_unknown_net(capsys):
    assert cli.main(["wiring", str(CASES / "wiring_small.spice"), "--nets", "first,tail"]) == 1
    assert "no net tail" in capsys.readouterr().err


# Cross-check with the tech file's met1 coefficients

def met1_coefficients(tech: Path) -> tuple[float, float]:
    """Area (aF/um2) and perimeter (aF/um) capacitance of met1 to substrate in the default style, ngspice()."""
    text = tech.read_text()
    section = re.search(r"^extract\n(.*?)^end", text, re.M | re.S)
    assert section, f"no extract section in {tech}"
    area = perimeter = None
    applies = True
    for line in section[1].splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            applies = words[1] == "*" or "()" in words[1].split(",")
        elif applies and words[:3] == ["defaultareacap", "allm1", "metal1"] and area is None:
            area = float(words[3])
        elif applies and words[:3] == ["defaultperimeter", "allm1", "metal1"] and perimeter is None:
            perimeter = float(words[3])
    assert area and perimeter, f"no met1 defaultareacap or defaultperimeter for ngspice() in {tech}"
    return area, perimeter


def test_met1_plate_against_the_tech_file(tmp_path):
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not on the path, so the cross-check can't run")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic"
    tech, magicrc = kit / "sky130A.tech", kit / "sky130A.magicrc"
    if not tech.is_file() or not magicrc.is_file():
        pytest.fail(f"no sky130A.tech and sky130A.magicrc in {kit}: set PDK_ROOT")

    width, height = 20.0, 3.0
    layout = db.Layout()
    layout.dbu = DBU
    plate = layout.create_cell("plate")
    plate.shapes(layer(layout, "met1")).insert(box(0, 0, width, height))
    plate.shapes(layout.layer(*LABELS["met1"])).insert(db.Text("first", db.Trans(box(0, 0, width, height).center().to_v())))
    write_gds(layout, tmp_path / "plate.gds")

    script = "gds read plate.gds\nload plate\nextract all\next2spice cthresh 0\next2spice\nquit -noprompt\n"
    (tmp_path / "extract.tcl").write_text(script)
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), "extract.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    netlist = tmp_path / "plate.spice"
    assert netlist.is_file(), f"Magic wrote no netlist (exit {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}"

    area, perimeter = met1_coefficients(tech)
    expected = (area * width * height + perimeter * 2 * (width + height)) * 1e-18
    found = wiring.read(netlist)
    assert found.net("first")[1] == pytest.approx(expected, rel=0.02)
    assert found.total == pytest.approx(expected, rel=0.02)
