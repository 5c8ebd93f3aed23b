import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import klayout.db as db  # noqa: E402
import plot_layout  # noqa: E402


def write_gds(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    met1 = layout.layer(68, 20)
    for name in cells:
        cell = layout.create_cell(name)
        cell.shapes(met1).insert(db.Box(0, 0, 20000, 15000))
    layout.write(str(path))


def test_plot_has_the_width_asked_and_the_cell_aspect(tmp_path):
    gds = tmp_path / "block.gds"
    png = tmp_path / "block.png"
    write_gds(gds, ["block"])
    plot_layout.main(str(gds), str(png), width=400)
    with open(png, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    width = int.from_bytes(head[16:20], "big")
    height = int.from_bytes(head[20:24], "big")
    assert width == 400
    assert height == 300


def test_missing_layout_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        plot_layout.main(str(tmp_path / "none.gds"), str(tmp_path / "out.png"))


def test_two_top_cells_fail(tmp_path):
    gds = tmp_path / "two.gds"
    write_gds(gds, ["one", "two"])
    with pytest.raises(SystemExit, match="2 top cells"):
        plot_layout.main(str(gds), str(tmp_path / "out.png"))
