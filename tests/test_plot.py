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
