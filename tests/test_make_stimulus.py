import pathlib
import sys

sys.path.insert(0, "scripts")
import make_stimulus as stimulus  # noqa: E402


def test_committed_stimulus_is_current(tmp_path):
    for name, make in stimulus.BENCHES.items():
        fresh = stimulus.deck_text(name, make())
        assert pathlib.Path(f"benches/stimulus/{name}.sp").read_text() == fresh, name


def test_checkerboard_rows_alternate_and_invert():
    assert stimulus.checkerboard(0, False) == 0x5555
    assert stimulus.checkerboard(1, False) == 0xAAAA
    assert stimulus.checkerboard(1, True) == 0x5555


def test_pins_change_a_quarter_period_before_the_edge():
    accesses = [stimulus.Access(20.0, True, 1, 0x0001), stimulus.Access(20.0, False, 2)]
    edges, pins, end = stimulus.levels(accesses)
    assert edges == [10.0, 30.0] and end == 50.0
    assert pins["a0"] == [1, 0] and pins["a1"] == [0, 1]
    assert pins["wen"] == [0, 1]
    assert pins["d0"] == [1, 1]
    points = stimulus.pin_points(accesses, edges, pins["a1"])
    assert points == [(0.0, 0), (25.0, 0), (25.0 + stimulus.EDGE_NS, 1)]


def test_clock_has_one_rise_per_access():
    accesses = [stimulus.Access(10.0, True), stimulus.Access(20.0, False)]
    edges, _, _ = stimulus.levels(accesses)
    points = stimulus.clock_points(accesses, edges)
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level and not before]
    assert rises == [10.0 + stimulus.EDGE_NS, 20.0 + stimulus.EDGE_NS]
    assert (15.0, 1) in points and (30.0, 1) in points
