import klayout.db as db
import pytest

from ondel import cli
from ondel.description import Block, DescriptionError, Pin
from ondel.layout import cells
from ondel.layout.tech import LABELS


def test_every_port_is_labelled_on_its_metal():
    block = next(block for block in cells.CATALOGUE if block.name == "mim_w25_l25")
    layout = cells.layout_of(block)
    top = layout.cell(block.name)
    labels = {}
    for metal in ("met3", "met4"):
        for shape in top.shapes(layout.layer(*LABELS[metal])).each():
            labels[shape.text.string] = metal
    assert labels == {"c0": "met4", "c1": "met3"}


def test_pin_described_on_another_metal_is_refused():
    block = next(block for block in cells.CATALOGUE if block.name == "mim_w2_l2")
    pins = [Pin(pin.net, pin.direction, layer="met1") if pin.net.name == "c1" else pin for pin in block.pins]
    with pytest.raises(DescriptionError, match="pin c1: drawn on met3, described on met1"):
        cells.layout_of(Block(block.name, pins, block.devices))


def test_cli_writes_one_cell(tmp_path, capsys):
    assert cli.main(["primitives", "mim_w2_l2", "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["mim_w2_l2.gds", "mim_w2_l2.spice"]
    read = db.Layout()
    read.read(str(tmp_path / "mim_w2_l2.gds"))
    assert read.top_cell().name == "mim_w2_l2"


def test_cli_unknown_cell_fails(tmp_path, capsys):
    assert cli.main(["primitives", "nokit_w1_l1", "--out", str(tmp_path)]) == 2
    assert "no primitive cell named nokit_w1_l1" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_cli_without_command_fails():
    with pytest.raises(SystemExit) as stop:
        cli.main([])
    assert stop.value.code == 2
