import pathlib
import re
import sys

import pytest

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


def source_times(line):
    """Times of one PWL source line, in ns."""
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [float(token.rstrip("n")) for token in body[0::2]]


def test_every_source_is_strictly_increasing():
    for name, make in stimulus.BENCHES.items():
        sources = [line for line in stimulus.deck_text(name, make()).splitlines() if line.startswith("V")]
        assert len(sources) > 20, name
        for line in sources:
            times = source_times(line)
            assert all(later > earlier for earlier, later in zip(times, times[1:])), (name, line[:40])


def test_late_edges_keep_their_width():
    accesses = [stimulus.Access(20.0, True) for _ in range(60)]
    edges, _, _ = stimulus.levels(accesses)
    times = source_times(stimulus.pwl(stimulus.clock_points(accesses, edges)))
    assert edges[-1] > 1000.0
    assert times[-1] - times[-2] == pytest.approx(stimulus.EDGE_NS)
    assert times[-3] - times[-4] == pytest.approx(stimulus.EDGE_NS)


def test_garbled_time_is_refused():
    with pytest.raises(ValueError):
        source_times("Vx x 0 pwl(0n 0 1.0.0n {vdd})")
