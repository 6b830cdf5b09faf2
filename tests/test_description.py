import os
import subprocess
import sys
from pathlib import Path

import pytest

from ondel.description import Block, DescriptionError, Device, Net, Pin


def nets(*names):
    return {name: Net(name) for name in names}


def nfet(w=1.0, l=0.15, nf=1, name="M1", kind="nfet_01v8"):
    return Device(name, kind, nets("d", "g", "s", "b"), w, l, nf)


def resistor(w=1.41, l=20.0):
    return Device("RZ", "res_xhigh_po", nets("r0", "r1", "b"), w, l)


def mim(w=25.0, l=25.0):
    return Device("CC", "cap_mim_m3_1", nets("c0", "c1"), w, l)


# Transistor width and length
def test_nfet_at_the_minimum_is_accepted():
    assert nfet(0.42, 0.15).w == 0.42


def test_nfet_just_below_minimum_width_is_refused():
    with pytest.raises(DescriptionError, match=r"device M1: w = 0\.415 um is below the nfet_01v8 minimum of 0\.42"):
        nfet(0.415)


def test_finger_width_is_checked_per_finger():
    nfet(1.68, 0.15, nf=4)
    with pytest.raises(DescriptionError, match=r"device M1: w = 0\.4125 um per finger"):
        nfet(1.65, 0.15, nf=4)


def test_length_just_below_minimum_is_refused():
    with pytest.raises(DescriptionError, match=r"device M1: l = 0\.145 um is below"):
        nfet(1.0, 0.145)


def test_pfet_lvt_has_its_own_minimum_length():
    nfet(1.0, 0.35, kind="pfet_01v8_lvt")
    with pytest.raises(DescriptionError, match=r"l = 0\.345 um is below the pfet_01v8_lvt minimum of 0\.35"):
        nfet(1.0, 0.345, kind="pfet_01v8_lvt")


def test_off_grid_length_is_refused():
    with pytest.raises(DescriptionError, match=r"device M1: l = 0\.152 um is off the 0\.005 um grid"):
        nfet(1.0, 0.152)


@pytest.mark.parametrize("value", [0, -1.0, float("nan"), float("inf"), "1u", None, True])
def test_garbled_width_is_refused(value):
    with pytest.raises(DescriptionError, match=r"device M1: w = "):
        nfet(value)


@pytest.mark.parametrize("value", [0, -2, 1.5, "4", None])
def test_garbled_finger_count_is_refused(value):
    with pytest.raises(DescriptionError, match=r"device M1: nf = "):
        nfet(1.68, nf=value)


# Kit device names
def test_unknown_kit_device_is_refused():
    with pytest.raises(DescriptionError, match=r"device M1: kind 'nokit' is not a kit device"):
        nfet(kind="nokit")


def test_missing_terminal_is_refused():
    with pytest.raises(DescriptionError, match=r"device M1: terminals missing b"):
        Device("M1", "nfet_01v8", nets("d", "g", "s"), 1.0, 0.15)


def test_unknown_terminal_is_refused():
    with pytest.raises(DescriptionError, match=r"device CC: terminals unknown c2"):
        Device("CC", "cap_mim_m3_1", nets("c0", "c1", "c2"), 10.0, 10.0)


def test_terminal_that_is_not_a_net_is_refused():
    with pytest.raises(DescriptionError, match=r"device M1: terminal g is 'g', not a Net"):
        Device("M1", "nfet_01v8", {"d": Net("d"), "g": "g", "s": Net("s"), "b": Net("b")}, 1.0, 0.15)


# Resistor widths
@pytest.mark.parametrize("width", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_every_kit_resistor_width_is_accepted(width):
    assert resistor(width).model.startswith("sky130_fd_pr__res_xhigh_po_")


@pytest.mark.parametrize("width", [0.345, 1.0, 1.415, 5.74])
def test_resistor_width_off_the_kit_list_is_refused(width):
    with pytest.raises(DescriptionError, match=r"device RZ: w = .* is not a res_xhigh_po width"):
        resistor(width)


def test_resistor_length_just_below_minimum_is_refused():
    resistor(0.35, 0.5)
    with pytest.raises(DescriptionError, match=r"device RZ: l = 0\.495 um is below the res_xhigh_po minimum of 0\.5"):
        resistor(0.35, 0.495)


def test_resistor_model_name_carries_its_width():
    assert resistor(1.41).model == "sky130_fd_pr__res_xhigh_po_1p41"
    assert resistor(0.35).model == "sky130_fd_pr__res_xhigh_po_0p35"


def test_fingers_on_a_resistor_are_refused():
    with pytest.raises(DescriptionError, match=r"device RZ: nf = 2 applies only to transistors"):
        Device("RZ", "res_xhigh_po", nets("r0", "r1", "b"), 1.41, 20.0, nf=2)


# MiM plate limits
def test_mim_limits_on_both_sides():
    mim(2.0, 30.0)
    with pytest.raises(DescriptionError, match=r"device CC: w = 1\.995 um is below the cap_mim_m3_1 minimum of 2"):
        mim(1.995, 10.0)
    with pytest.raises(DescriptionError, match=r"device CC: l = 30\.005 um is above the cap_mim_m3_1 maximum of 30"):
        mim(10.0, 30.005)


# Names, pins and blocks
@pytest.mark.parametrize("name", ["", "1x", "a b", "a-b", None])
def test_garbled_net_name_is_refused(name):
    with pytest.raises(DescriptionError, match=r"net: name .* is not a SPICE identifier"):
        Net(name)


def test_pin_fields_are_checked():
    with pytest.raises(DescriptionError, match=r"pin out: direction 'outward'"):
        Pin(Net("out"), "outward")
    with pytest.raises(DescriptionError, match=r"pin out: side 'middle'"):
        Pin(Net("out"), "output", side="middle")
    with pytest.raises(DescriptionError, match=r"pin out: layer 'met9'"):
        Pin(Net("out"), "output", layer="met9")


def test_block_refuses_a_pin_that_reaches_no_device():
    with pytest.raises(DescriptionError, match=r"block one: pin spare reaches no device"):
        Block("one", [Pin(Net("d"), "inout"), Pin(Net("spare"), "input")], [nfet()])


def test_block_refuses_a_device_name_used_twice():
    with pytest.raises(DescriptionError, match=r"block two: device name m1 is used twice"):
        Block("two", [Pin(Net("d"), "inout")], [nfet(name="M1"), nfet(name="m1")])


def test_block_refuses_a_pin_given_twice():
    with pytest.raises(DescriptionError, match=r"block three: pin d is given twice"):
        Block("three", [Pin(Net("d"), "inout"), Pin(Net("d"), "output")], [nfet()])


def test_block_lists_ports_first_then_inner_nets():
    block = Block("order", [Pin(Net("s"), "inout"), Pin(Net("d"), "inout")], [nfet()])
    assert block.ports == ["s", "d"]
    assert [net.name for net in block.nets()] == ["s", "d", "g", "b"]


def test_description_loads_without_the_characterisation():
    # ondel.characterise imports this module through ondel.netlist
    code = ("import sys\n"
            "from ondel.description import Device, Net\n"
            "Device('M1', 'nfet_01v8', {t: Net(t) for t in 'dgsb'}, 10.0, 0.5, 2).junctions\n"
            "print('ondel.characterise' in sys.modules)\n"
            "import ondel.netlist\n"
            "print('ondel.characterise' in sys.modules)\n"
            "import ondel.characterise\n"
            "print('ondel.characterise' in sys.modules)\n")
    source = Path(__file__).parents[1] / "src"
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(source)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["False", "False", "True"]
