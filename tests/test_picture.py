import struct

import gdstk

from scadiv import picture


def test_a_cell_is_drawn_at_the_width_asked_for(tmp_path):
    cell = gdstk.Cell("square")
    cell.add(gdstk.rectangle((0, 0), (20, 10), layer=8, datatype=0))
    library = gdstk.Library("scadiv", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(tmp_path / "square.gds"))
    assert picture.main([str(tmp_path / "square.gds"), str(tmp_path / "square.png"), "--width", "200"]) == 0
    header = (tmp_path / "square.png").read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (200, 100)


def test_a_missing_layout_fails(tmp_path, capsys):
    assert picture.main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 1
    assert "no " in capsys.readouterr().err
    assert not (tmp_path / "none.png").exists()


def test_an_empty_cell_fails(tmp_path, capsys):
    library = gdstk.Library("scadiv", unit=1e-6, precision=1e-9)
    library.add(gdstk.Cell("empty"))
    library.write_gds(str(tmp_path / "empty.gds"))
    assert picture.main([str(tmp_path / "empty.gds"), str(tmp_path / "empty.png")]) == 1
    assert "holds no drawn cell" in capsys.readouterr().err
