# ---------------------------------------------------------------------------
# test_plot.py: input checks of the datasheet curves
# ---------------------------------------------------------------------------

import pytest

from cobalt_trip import plot
from cobalt_trip.post import PostError


def test_trim_curve_needs_every_code(tmp_path):
    table = tmp_path / "trim_range.csv"
    table.write_text("code,trip_c\n" + "".join(f"{code},{130 + code}\n" for code in range(31)))
    with pytest.raises(ValueError):
        plot.trim_range(table, tmp_path / "out.png", "test")


def test_trim_curve_refuses_a_garbled_trip(tmp_path):
    table = tmp_path / "trim_range.csv"
    rows = [f"{code},{130 + code}" for code in range(32)]
    rows[5] = "5,hot"
    table.write_text("code,trip_c\n" + "\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        plot.trim_range(table, tmp_path / "out.png", "test")


def test_powerup_curve_needs_its_file(tmp_path):
    with pytest.raises(PostError):
        plot.powerup(tmp_path / "settle.dat", tmp_path / "out.png", "test")


def test_layout_picture_needs_its_gds(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot.layout(tmp_path / "ct_sense.gds", tmp_path / "out.png", "test")


def test_layout_picture_of_a_small_cell(tmp_path):
    import klayout.db as db
    drawn = db.Layout()
    cell = drawn.create_cell("ct_test")
    cell.shapes(drawn.layer(8, 0)).insert(db.Box(0, 0, 4000, 1000))
    drawn.write(str(tmp_path / "ct_test.gds"))
    plot.layout(tmp_path / "ct_test.gds", tmp_path / "out.png", "test")
    assert (tmp_path / "out.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_layout_picture_refuses_two_top_cells(tmp_path):
    import klayout.db as db
    drawn = db.Layout()
    drawn.create_cell("first")
    drawn.create_cell("second")
    drawn.write(str(tmp_path / "two.gds"))
    with pytest.raises(ValueError):
        plot.layout(tmp_path / "two.gds", tmp_path / "out.png", "test")
