import klayout.db as db
import pytest

from nascol.layout import picture


def test_picture_of_a_small_layout(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 2000, 1000))
    layout.write(str(tmp_path / "top.gds"))
    picture.render(tmp_path / "top.gds", tmp_path / "out" / "top.png", 200, 100)
    assert (tmp_path / "out" / "top.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        picture.render(tmp_path / "none.gds", tmp_path / "none.png")
    assert picture.main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 1
