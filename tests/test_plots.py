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
