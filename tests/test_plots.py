from pathlib import Path

import pytest

from ondel import cli, plots

ROOT = Path(__file__).parents[1]
METHOD = ROOT / "designs" / "sensor_buffer" / "method.toml"
TABLES = ROOT / "build" / "char"


def test_method_figure_is_written(tmp_path):
    out = plots.method_figure(METHOD, TABLES, tmp_path / "method.png")
    assert out.read_bytes().startswith(b"\x89PNG")


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(plots.PlotError, match="no corner nokit_27"):
        plots.method_figure(METHOD, TABLES, tmp_path / "method.png", corner="nokit_27")


def test_garbled_method_file_is_refused(tmp_path, capsys):
    garbled = tmp_path / "method.toml"
    garbled.write_text(METHOD.read_text().replace("[target]", "[taget]"))
    assert cli.main(["plot", str(garbled), "--out", str(tmp_path / "method.png")]) == 1
    assert "cannot be read as a method file" in capsys.readouterr().err
    truncated = tmp_path / "short.toml"
    truncated.write_text(METHOD.read_text()[:300])
    with pytest.raises(plots.PlotError):
        plots.method_figure(truncated, TABLES, tmp_path / "method.png")
    assert not (tmp_path / "method.png").exists()


def test_missing_method_file_is_refused(tmp_path, capsys):
    assert cli.main(["plot", str(tmp_path / "nowhere" / "method.toml"), "--out", str(tmp_path / "method.png")]) == 1
    said = capsys.readouterr().err
    assert said.startswith("ondel plot: ") and "method.toml: cannot be read as a method file" in said
    assert not (tmp_path / "method.png").exists()


def test_method_file_cut_inside_the_plotted_corner_is_refused(tmp_path, capsys):
    text = METHOD.read_text()
    corner = text.index('name = "tt_27"')
    cut = tmp_path / "method.toml"
    cut.write_text(text[:text.index("[corner.block]", corner)])
    assert cli.main(["plot", str(cut), "--out", str(tmp_path / "method.png")]) == 1
    assert "cannot be read as a method file" in capsys.readouterr().err
    assert not (tmp_path / "method.png").exists()


def test_method_file_with_a_value_of_the_wrong_type_is_refused(tmp_path, capsys):
    garbled = tmp_path / "method.toml"
    garbled.write_text(METHOD.read_text().replace("temp_c = 27.0", 'temp_c = "27"', 1))
    assert cli.main(["plot", str(garbled), "--out", str(tmp_path / "method.png")]) == 1
    assert "ondel plot: " in capsys.readouterr().err
