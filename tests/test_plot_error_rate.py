import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import plot_error_rate  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def test_curve_is_read_in_supply_order():
    curve = plot_error_rate.read_curve(CASES / "curve_small.log")
    assert [supply for supply, _, _ in curve["assisted"]] == [1.0, 1.4]
    assert curve["assisted"][1][1] == pytest.approx(1.583e-23)
    assert curve["unassisted"][0][2] == pytest.approx(0.25)


def test_garbled_curve_fails():
    with pytest.raises(plot_error_rate.CurveError):
        plot_error_rate.read_curve(CASES / "curve_garbled.log")


def test_missing_curve_fails(tmp_path):
    with pytest.raises(plot_error_rate.CurveError):
        plot_error_rate.read_curve(tmp_path / "none.log")


def test_curve_with_one_point_fails(tmp_path):
    log = tmp_path / "one.log"
    log.write_text("curve: supply 1.40 assisted 1e-20 distance 9.5\ncurve: supply 1.40 unassisted 1e-6 distance 4.7\n")
    with pytest.raises(plot_error_rate.CurveError):
        plot_error_rate.read_curve(log)
