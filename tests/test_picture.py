from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

from ondel.layout import cells, picture
from ondel.layout.tech import DBU, LAYERS, box

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def nfet_gds(tmp_path_factory) -> Path:
    block = next(block for block in cells.CATALOGUE if block.name == "nfet_w10_l1_nf4")
    gds, _ = cells.write(block, tmp_path_factory.mktemp("nfet"))
    return gds


def colours(path: Path) -> tuple[int, int, set[int]]:
    image = lay.PixelBuffer.read_png(str(path))
    seen = {image.pixel(x, y) for x in range(0, image.width(), 3) for y in range(0, image.height(), 3)}
    return image.width(), image.height(), seen


def test_primitive_is_drawn_at_its_aspect_ratio(nfet_gds, tmp_path):
    png = picture.draw(nfet_gds, tmp_path / "nfet.png", width_px=400)
    width, height, seen = colours(png)

    layout = db.Layout()
    layout.read(str(nfet_gds))
    extent = layout.top_cell().dbbox()
    margin = picture.MARGIN * max(extent.width(), extent.height())
    assert (width, height) == (400, round(400 * (extent.height() + 2 * margin) / (extent.width() + 2 * margin)))
    assert 0xFFFFFFFF in seen
    assert len(seen) > 4


def test_second_run_gives_the_same_bytes(nfet_gds, tmp_path):
    first = picture.draw(nfet_gds, tmp_path / "first.png", width_px=300)
    second = picture.draw(nfet_gds, tmp_path / "second.png", width_px=300)
    assert first.read_bytes() == second.read_bytes()


def test_width_just_below_the_least_is_refused(nfet_gds, tmp_path):
    assert picture.draw(nfet_gds, tmp_path / "least.png", width_px=16).is_file()
    with pytest.raises(picture.PictureError, match="width 15 px"):
        picture.draw(nfet_gds, tmp_path / "narrow.png", width_px=15)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(picture.PictureError, match="no such file"):
        picture.draw(tmp_path / "absent.gds", tmp_path / "absent.png")
    assert not any(tmp_path.iterdir())


def test_garbled_gds_fails(tmp_path):
    with pytest.raises(picture.PictureError, match="not a readable layout"):
        picture.draw(CASES / "picture_garbled.data", tmp_path / "garbled.png")
    assert not any(tmp_path.iterdir())


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    for name in ("left", "right"):
        layout.create_cell(name).shapes(layout.layer(*LAYERS["met1"])).insert(box(0, 0, 1, 1))
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(picture.PictureError, match="exactly one top cell, has left, right"):
        picture.draw(tmp_path / "two.gds", tmp_path / "two.png")
    assert not (tmp_path / "two.png").exists()


def test_empty_top_cell_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    layout.create_cell("blank")
    layout.write(str(tmp_path / "blank.gds"))
    with pytest.raises(picture.PictureError, match="top cell blank is empty"):
        picture.draw(tmp_path / "blank.gds", tmp_path / "blank.png")
