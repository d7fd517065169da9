import subprocess
import sys

import numpy
import pytest

sys.path.insert(0, "benches")
import boost_worst  # noqa: E402

VDD = 1.8
STEP_NS = 0.01


def log(first, second):
    return f"bl_write0_min_v             =  {first}\nblb_write1_min_v            =  {second} at=  5.1e-08\n"


@pytest.mark.parametrize("first, second", [(-0.19, -0.13), (-0.13, -0.19)])
def test_shallow_kick_wins_in_either_order(first, second):
    assert boost_worst.worst(boost_worst.kicks(log(first, second))) == -0.13


@pytest.mark.parametrize("first, second", [(-0.30, -0.42), (-0.42, -0.30)])
def test_deep_kick_wins_in_either_order(first, second):
    assert boost_worst.worst(boost_worst.kicks(log(first, second))) == -0.42


def test_missing_kick_fails():
    with pytest.raises(ValueError):
        boost_worst.kicks("bl_write0_min_v = -0.2\n")


def test_garbled_kick_fails():
    with pytest.raises(ValueError):
        boost_worst.kicks(log("-0.2x", "-0.3"))


# SYNTHETIC WAVEFORMS
def wave(time_ns, points):
    """A piecewise-linear waveform from (ns, V) points, held flat outside them."""
    return numpy.interp(time_ns, [point[0] for point in points], [point[1] for point in points])


def write(start, assisted, wordline_off, plate_back, din_edge=None, din_rising=True):
    """Points of one 10 ns write: WE rises at start + 0.5 ns, the wordline falls over 0.1 ns
    from wordline_off, the plate drops at start + 3 ns and returns over 0.1 ns from plate_back."""
    points = {"we": [(start, 0), (start + 0.45, 0), (start + 0.55, VDD), (start + 8, VDD), (start + 8.1, 0)],
              "wl15": [(start + 1, 0), (start + 1.1, VDD), (wordline_off, VDD), (wordline_off + 0.1, 0)]}
    if assisted:
        points["boost"] = [(start + 2.9, 0), (start + 3, VDD), (plate_back - 0.3, VDD), (plate_back - 0.2, 0)]
        points["plate"] = [(start + 3, VDD), (start + 3.1, 0), (plate_back, 0), (plate_back + 0.1, VDD)]
    else:
        points["boost"] = [(start, 0)]
        points["plate"] = [(start, VDD)]
    if din_edge is not None:
        low, high = (0, VDD) if din_rising else (VDD, 0)
        points["dl15"] = [(start, low), (din_edge - 0.05, low), (din_edge + 0.05, high)]
    return points


def nets_of(writes, extra=None):
    time_ns = numpy.arange(0, 10 * len(writes) + 1e-9, STEP_NS)
    merged = {}
    for points in writes:
        for name, chunk in points.items():
            merged.setdefault(name, []).extend(chunk)
    nets = {"time": time_ns * 1e-9, "vdd_col": numpy.full_like(time_ns, VDD), "vss": numpy.zeros_like(time_ns)}
    nets |= {name: wave(time_ns, sorted(points)) for name, points in merged.items()}
    for name, points in (extra or {}).items():
        nets[name] = wave(time_ns, points)
    nets.setdefault("dl15", numpy.zeros_like(time_ns))
    return nets


def test_release_is_wordline_at_ten_percent_to_plate_at_ten_percent():
    nets = nets_of([write(0, True, wordline_off=5.0, plate_back=5.5)])
    # The wordline passes 10% at 5.09 ns and the plate at 5.51 ns.
    assert boost_worst.releases(nets, "plate", "wl15") == pytest.approx([0.42e-9], abs=2e-12)


def test_plate_rising_before_the_wordline_falls_is_negative():
    nets = nets_of([write(0, True, wordline_off=5.5, plate_back=5.0)])
    assert boost_worst.releases(nets, "plate", "wl15") == pytest.approx([-0.58e-9], abs=2e-12)


@pytest.mark.parametrize("order", [(0.3, 1.2), (1.2, 0.3)])
def test_every_assisted_write_is_timed_in_either_order(order):
    writes = [write(10 * index, True, 10 * index + 5.0, 10 * index + 5.0 + gap) for index, gap in enumerate(order)]
    found = boost_worst.releases(nets_of(writes), "plate", "wl15")
    # Each plate passes 10% 0.01 ns into its rise, and each wordline 0.09 ns into its fall.
    assert min(found) == pytest.approx(0.22e-9, abs=2e-12)
    assert found == pytest.approx([(gap - 0.08) * 1e-9 for gap in order], abs=2e-12)


def test_unassisted_writes_are_not_timed():
    nets = nets_of([write(0, True, 5.0, 5.3), write(10, False, 15.0, 15.0)])
    assert len(boost_worst.releases(nets, "plate", "wl15")) == 1
    assert [assisted for _, _, assisted in boost_worst.writes(nets)] == [True, False]


def test_run_without_assisted_write_fails():
    with pytest.raises(ValueError):
        boost_worst.releases(nets_of([write(0, False, 5.0, 5.0)]), "plate", "wl15")


def test_plate_that_never_returns_fails():
    nets = nets_of([write(0, True, 5.0, 5.5)], extra={"plate": [(3.0, VDD), (3.1, 0)]})
    with pytest.raises(ValueError):
        boost_worst.releases(nets, "plate", "wl15")


@pytest.mark.parametrize("rising", [True, False])
def test_data_ahead_of_write_enable_is_positive(rising):
    nets = nets_of([write(0, True, 5.0, 5.5, din_edge=0.3, din_rising=rising)])
    assert boost_worst.data_leads(nets, "dl15") == pytest.approx([0.2e-9], abs=2e-12)


def test_write_enable_ahead_of_data_is_negative():
    nets = nets_of([write(0, True, 5.0, 5.5, din_edge=0.65)])
    assert boost_worst.data_leads(nets, "dl15") == pytest.approx([-0.15e-9], abs=2e-12)


def test_writes_that_keep_their_data_are_skipped():
    nets = nets_of([write(0, True, 5.0, 5.5, din_edge=0.3), write(10, True, 15.0, 15.5)])
    assert len(boost_worst.data_leads(nets, "dl15")) == 1


# DEVICE VOLTAGES
CELLS = """* column, extracted by Magic
.subckt column bl wl vdd vss
X0 bl wl xcore_n vss sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15
X1 bl vss vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 w=0.42 l=0.15
C0 bl vss 1f
.ends column
.subckt other a
X9 a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
"""
DECK = "Xcol bit15 wl15 vdd_col vss column\n"


def test_column_devices_map_ports_and_inner_nets():
    devices = boost_worst.column_devices(CELLS, DECK)
    assert devices == [("X0", "n", "bit15", "wl15", "xcol.xcore_n", "vss"),
                       ("X1", "p", "bit15", "vss", "vdd_col", "vdd_col")]


@pytest.mark.parametrize("deck", ["Xcol bit15 wl15 vdd_col column\n", "Xother bit15 wl15 vdd_col vss column\n"])
def test_column_instance_that_does_not_match_fails(deck):
    with pytest.raises(ValueError):
        boost_worst.column_devices(CELLS, deck)


def stress_nets(bitline, inner, body_v=0.0):
    time_ns = numpy.arange(0, 10.001, STEP_NS)
    return {"time": time_ns * 1e-9, "bit15": wave(time_ns, bitline), "wl15": wave(time_ns, [(0, VDD)]),
            "xcol.xcore_n": wave(time_ns, inner), "vss": numpy.full_like(time_ns, body_v),
            "vdd_col": numpy.full_like(time_ns, VDD)}


def test_kicked_pass_gate_and_pmos_known_answer():
    devices = boost_worst.column_devices(CELLS, DECK)
    nets = stress_nets(bitline=[(0, VDD), (4, VDD), (4.1, -0.3), (6, -0.3), (6.1, VDD)], inner=[(0, VDD)])
    found = boost_worst.device_voltages(nets, devices, 0, 10e-9)
    assert found["X0"] == pytest.approx({"vgs": VDD + 0.3, "vgd": 0.0, "vbs": 0.3, "vds": VDD + 0.3}, abs=1e-9)
    # The PMOS has its gate at ground, its source at VDD and its drain on the bitline.
    assert found["X1"] == pytest.approx({"vgs": VDD, "vgd": VDD, "vbs": 0.0, "vds": VDD + 0.3}, abs=1e-9)


def test_pmos_forward_bias_and_window():
    devices = boost_worst.column_devices(CELLS, DECK)
    nets = stress_nets(bitline=[(0, VDD), (2, VDD), (2.1, VDD + 0.2), (3, VDD + 0.2), (3.1, VDD)], inner=[(0, VDD)])
    assert boost_worst.device_voltages(nets, devices, 0, 10e-9)["X1"]["vbs"] == pytest.approx(0.2, abs=1e-9)
    assert boost_worst.device_voltages(nets, devices, 4e-9, 10e-9)["X1"]["vbs"] == pytest.approx(0.0, abs=1e-9)


def test_missing_terminal_waveform_fails():
    devices = boost_worst.column_devices(CELLS, DECK)
    nets = stress_nets(bitline=[(0, VDD)], inner=[(0, VDD)])
    del nets["xcol.xcore_n"]
    with pytest.raises(ValueError):
        boost_worst.device_voltages(nets, devices, 0, 10e-9)


@pytest.mark.parametrize("depths", [(0.3, 0.1), (0.1, 0.3)])
def test_largest_over_writes_in_either_order(depths):
    devices = [("X0", "n", "bl", "wl15", "vss", "vss")]
    writes = [write(10 * index, True, 10 * index + 5.0, 10 * index + 5.5) for index in range(2)]
    bitline = []
    for index, depth in enumerate(depths):
        bitline += [(10 * index + 3, 0), (10 * index + 3.1, -depth), (10 * index + 4, -depth), (10 * index + 4.1, 0)]
    nets = nets_of(writes, extra={"bl": bitline})
    best = boost_worst.largest(nets, devices, True)
    assert best["vds"] == (pytest.approx(0.3, abs=1e-9), "X0")
    with pytest.raises(ValueError):
        boost_worst.largest(nets, devices, False)


# WAVEFORM FILE
def test_waveform_file_is_read_by_name():
    nets = boost_worst.read_nets(" time v(bl) xcol.xcore_n\n 0 1.8 0\n 1e-9 -0.2 1.8\n")
    assert list(nets) == ["time", "bl", "xcol.xcore_n"]
    assert nets["bl"][1] == -0.2


@pytest.mark.parametrize("text", ["", " time bl\n 0 1.8\n", " time bl\n 0 1.8\n 1e-9\n", " time bl\n 0 1.8\n 1e-9 1.8x\n",
                                  " time bl\n 1e-9 1.8\n 0 1.8\n", " time bl bl\n 0 1 1\n 1e-9 1 1\n"])
def test_garbled_waveform_file_fails(text):
    with pytest.raises(ValueError):
        boost_worst.read_nets(text)


# SCRIPT
def run_folder(tmp_path):
    (tmp_path / "run.log").write_text(log(-0.21, -0.36))
    (tmp_path / "cells.spice").write_text(CELLS.replace("bl wl vdd vss", "bl wl vdd vss").replace(
        ".subckt column bl wl", ".subckt column bl wl"))
    (tmp_path / "run.sp").write_text("Xcol bl wl15 vdd_col vss column\n")
    nets = nets_of([write(0, True, 5.0, 5.4, din_edge=0.3), write(10, False, 15.0, 15.0, din_edge=10.4, din_rising=False)],
                   extra={"bl": [(0, VDD), (3, VDD), (3.1, -0.3), (5.3, -0.3), (5.5, VDD)], "xcol.xcore_n": [(0, VDD)]})
    nets["xcol.xcore_xwrite_plate"] = nets.pop("plate")
    names = list(nets)
    rows = "\n".join(" ".join(f"{nets[name][index]:.9g}" for name in names) for index in range(len(nets["time"])))
    (tmp_path / boost_worst.NETS_FILE).write_text(" " + " ".join(names) + "\n" + rows + "\n")


def test_script_prints_every_figure(tmp_path):
    run_folder(tmp_path)
    done = subprocess.run([sys.executable, "benches/boost_worst.py", str(tmp_path)], capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if not line.startswith("#"))
    assert figures["bl_min_v"] == "-0.36"
    assert float(figures["boost_release_ns"]) == pytest.approx(0.32, abs=0.002)
    assert float(figures["din_to_we_ns"]) == pytest.approx(0.1, abs=0.002)
    assert float(figures["assisted_vgs_max_v"]) == pytest.approx(VDD + 0.3, abs=1e-3)
    assert float(figures["unassisted_vgs_max_v"]) == pytest.approx(VDD, abs=1e-3)


def test_script_without_log_fails(tmp_path):
    done = subprocess.run([sys.executable, "benches/boost_worst.py", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0


def test_script_without_waveforms_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / boost_worst.NETS_FILE).unlink()
    done = subprocess.run([sys.executable, "benches/boost_worst.py", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
