"""Cell picture tests"""

import struct

import klayout.db as db
import pytest

from kimira.picture import PictureError, main, write_png
from kimira.tech import load_layers

CELL = "kimira__test_1"


def draw_cell(path):
    layers = load_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)

    def index(name, purpose="drawing"):
        return layout.layer(*layers.layer(name, purpose))

    # Draw a frame, rails and one pin
    cell.shapes(index("prBoundary", "boundary")).insert(db.Box(0, 0, 920, 2720))
    cell.shapes(index("met1")).insert(db.Box(0, -240, 920, 240))
    cell.shapes(index("met1")).insert(db.Box(0, 2480, 920, 2960))
    cell.shapes(index("nwell")).insert(db.Box(-190, 1305, 1110, 2910))
    cell.shapes(index("li1")).insert(db.Box(320, 1075, 650, 1315))
    cell.shapes(index("li1", "pin")).insert(db.Box(320, 1075, 650, 1315))
    cell.shapes(index("li1", "label")).insert(db.Text("A", db.Trans(db.Point(485, 1195))))
    layout.write(str(path))
    return path


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_picture_written(tmp_path):
    gds = draw_cell(tmp_path / "cell.gds")
    out = write_png(gds, CELL, tmp_path / "images" / "cell.png")
    assert out.stat().st_size > 0
    width, height = png_size(out)
    assert width == 1600
    assert height > width


def test_command_line(tmp_path, capsys):
    gds = draw_cell(tmp_path / "cell.gds")
    out = tmp_path / "cell.png"
    assert main([str(gds), "--cell", CELL, "--out", str(out), "--width", "200"]) == 0
    assert png_size(out)[0] == 200
    assert "wrote" in capsys.readouterr().out


def test_missing_layer_properties_fail(tmp_path, monkeypatch):
    gds = draw_cell(tmp_path / "cell.gds")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(PictureError, match="no such layer properties file"):
        write_png(gds, CELL, tmp_path / "cell.png")
    assert not (tmp_path / "cell.png").exists()


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    gds = draw_cell(tmp_path / "cell.gds")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PictureError, match="PDK_ROOT is not set"):
        write_png(gds, CELL, tmp_path / "cell.png")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(PictureError, match="no such GDS file"):
        write_png(tmp_path / "none.gds", CELL, tmp_path / "cell.png")


def test_missing_cell_fails(tmp_path):
    gds = draw_cell(tmp_path / "cell.gds")
    with pytest.raises(PictureError, match="no cell named kimira__other_1"):
        write_png(gds, "kimira__other_1", tmp_path / "cell.png")


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbled" * 10)
    with pytest.raises(PictureError, match="cannot read GDS"):
        write_png(gds, CELL, tmp_path / "cell.png")
    assert not (tmp_path / "cell.png").exists()
