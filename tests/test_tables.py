import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "tables.py"
spec = importlib.util.spec_from_file_location("tables", SCRIPT)
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def ramps(points):
    """A piecewise-linear waveform sampled finely, from (time, value) corners."""
    times, values = zip(*points)
    time = np.linspace(times[0], times[-1], 20001)
    return time, np.interp(time, times, values)


# NUMBERS AND VALUES

@pytest.mark.parametrize("text, value", [("650000u", 0.65), ("1e+06u", 1.0), ("10f", 1e-14), ("2meg", 2e6), ("-0.4", -0.4)])
def test_spice_number(text, value):
    assert tables.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3u", "5x"])
def test_spice_number_garbled(text):
    with pytest.raises(tables.TableError):
        tables.spice_number(text)


def test_read_values():
    log = "Doing analysis\nidn = 1.849e-04\nIDP =  7.6e-05\nother = 3\n"
    assert tables.read_values(log, ["idn", "idp"]) == {"idn": pytest.approx(1.849e-4), "idp": pytest.approx(7.6e-5)}


@pytest.mark.parametrize("log", ["idn = 1e-4\n", "idn = 1e-4\nidp = 1.2.3\n", "idn = 1e-4\nidp = nan\n", ""])
def test_read_values_missing_or_garbled(log):
    with pytest.raises(tables.TableError):
        tables.read_values(log, ["idn", "idp"])


# WRDATA FILES

def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    path = write(tmp_path / "out.txt", " time  v(a)  v(b)\n 0 0 1\n 1e-9 0.5 0.25\n 2e-9 1 0\n")
    data = tables.read_wrdata(path, ["time", "v(b)"])
    assert data["time"].tolist() == [0, 1e-9, 2e-9]
    assert data["v(b)"].tolist() == [1, 0.25, 0]


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 0\n 1 x\n",          # garbled number
    " time v(a)\n 0 0\n 1\n",            # short row
    " time v(a)\n 0 0\n 1 nan\n",        # non-finite
    " time v(c)\n 0 0\n 1 1\n",          # wrong vector
    " time v(a)\n",                      # header only
    "",                                  # empty
])
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(tables.TableError):
        tables.read_wrdata(write(tmp_path / "out.txt", text), ["time", "v(a)"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_wrdata(tmp_path / "absent.txt", ["time"])


def test_ngspice_errors():
    assert tables.ngspice_errors("Circuit: x\nNote: done\n") == []
    assert tables.ngspice_errors("ok\nError: unknown subckt: x1 a b foo\n") == ["Error: unknown subckt: x1 a b foo"]
    assert tables.ngspice_errors("doAnalyses: TRAN:  Timestep too small\n")


# CROSSINGS, DELAYS AND SLEWS

def test_crossing_both_directions():
    time, value = ramps([(0, 0), (1, 0), (2, 1), (3, 1), (4, 0)])
    assert tables.crossing(time, value, 0.25, True) == pytest.approx(1.25)
    assert tables.crossing(time, value, 0.25, False) == pytest.approx(3.75)
    with pytest.raises(tables.TableError):
        tables.crossing(time, value, 0.5, True, start=1.6)
    with pytest.raises(tables.TableError):
        tables.crossing(time, value, 1.5, True)


# Input edges at 1.0-1.1 and 11.0-11.1, so its 50% points are 1.05 and 11.05.
INPUT = [(0, 0), (1.0, 0), (1.1, 1), (11.0, 1), (11.1, 0), (20, 0)]


def test_edge_timing_buffer():
    time, vin = ramps(INPUT)
    _, vout = ramps([(0, 0), (1.2, 0), (1.7, 1), (11.1, 1), (11.3, 0), (20, 0)])
    timing = tables.edge_timing(time, vin, vout, 1.0, inverting=False)
    assert timing["rise"] == pytest.approx(0.40, abs=1e-3)
    assert timing["fall"] == pytest.approx(0.15, abs=1e-3)
    assert timing["rise_slew"] == pytest.approx(0.40, abs=1e-3)
    assert timing["fall_slew"] == pytest.approx(0.16, abs=1e-3)
    assert timing["in_slew"] == pytest.approx(0.08, abs=1e-3)


def test_edge_timing_inverter():
    time, vin = ramps(INPUT)
    _, vout = ramps([(0, 1), (1.1, 1), (1.3, 0), (11.2, 0), (11.7, 1), (20, 1)])
    timing = tables.edge_timing(time, vin, vout, 1.0, inverting=True)
    assert timing["fall"] == pytest.approx(0.15, abs=1e-3)
    assert timing["rise"] == pytest.approx(0.40, abs=1e-3)
    assert timing["fall_slew"] == pytest.approx(0.16, abs=1e-3)
    assert timing["rise_slew"] == pytest.approx(0.40, abs=1e-3)


def test_edge_timing_scales_with_supply():
    time, vin = ramps([(t, 1.4 * v) for t, v in INPUT])
    _, vout = ramps([(0, 0), (1.2, 0), (1.7, 1.4), (11.1, 1.4), (11.3, 0), (20, 0)])
    assert tables.edge_timing(time, vin, vout, 1.4, inverting=False)["rise"] == pytest.approx(0.40, abs=1e-3)


def test_edge_timing_missing_edge():
    time, vin = ramps(INPUT)
    _, stuck = ramps([(0, 0), (1.2, 0), (1.7, 1), (20, 1)])
    with pytest.raises(tables.TableError):
        tables.edge_timing(time, vin, stuck, 1.0, inverting=False)
    with pytest.raises(tables.TableError):
        tables.edge_timing(time, vin, np.zeros_like(time), 1.0, inverting=True)


def test_edge_timing_unfinished_edge():
    time, vin = ramps(INPUT)
    _, slow = ramps([(0, 0), (1.2, 0), (13.0, 1), (20, 1)])
    with pytest.raises(tables.TableError):
        tables.edge_timing(time, vin, slow, 1.0, inverting=False)


# GM/ID

def test_gmid_rows():
    rows = tables.gmid_rows(np.array([0.5, 1.0]), np.array([1e-6, -4e-5]), np.array([2e-5, 2e-4]),
                            np.array([1e-7, 4e-6]), np.array([0.05, -0.2]), 2.0)
    assert rows[0]["id_ua_per_um"] == pytest.approx(0.5)
    assert rows[0]["gm_id_per_v"] == pytest.approx(20)
    assert rows[0]["gm_gds"] == pytest.approx(200)
    assert rows[1]["id_ua_per_um"] == pytest.approx(20)
    assert rows[1]["gm_id_per_v"] == pytest.approx(5)
    assert rows[1]["vdsat_v"] == pytest.approx(0.2)


def test_gmid_rows_no_current():
    with pytest.raises(tables.TableError):
        tables.gmid_rows(np.array([0.5]), np.array([0.0]), np.array([1e-5]), np.array([1e-7]), np.array([0.1]), 1.0)


# MODELS AND KIT CELLS

LIBRARY = """* test library
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include rescap/res_typical__cap_typical.spice
.endl tt
.lib ss
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include rescap/res_typical__cap_typical.spice
.endl ss
"""


@pytest.fixture
def library(tmp_path):
    for name in ("continuous/parameters_fet_ss.spice", "continuous/parameters_res_low.spice",
                 "continuous/parameters_cap_low.spice", "rescap/res_low__cap_low.spice"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text("* empty\n")
    return write(tmp_path / "test.lib.spice", LIBRARY)


def test_model_lines_typical(library):
    corner = {"process": "tt", "res": "typ", "cap": "typ"}
    assert tables.model_lines(corner, library) == [f".lib {library} tt"]


def test_model_lines_passive_corner(library):
    lines = tables.model_lines({"process": "ss", "res": "low", "cap": "low"}, library)
    assert lines[0] == ".param MC_MM_SWITCH=0"
    assert f".include {library.parent}/continuous/parameters_fet_ss.spice" in lines
    assert f".include {library.parent}/continuous/parameters_res_low.spice" in lines
    assert f".include {library.parent}/continuous/parameters_cap_low.spice" in lines
    assert f".include {library.parent}/rescap/res_low__cap_low.spice" in lines
    assert not any("nom" in line or "typical" in line for line in lines)


def test_model_lines_missing(library):
    with pytest.raises(tables.TableError):
        tables.model_lines({"process": "ff", "res": "high", "cap": "high"}, library)
    with pytest.raises(tables.TableError):
        tables.model_lines({"process": "ss", "res": "high", "cap": "high"}, library)


def test_kit_subckt(tmp_path):
    netlist = write(tmp_path / "cells.spice", ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
                    "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n")
    name, ports, text = tables.kit_subckt("inv_1", netlist)
    assert name == "sky130_fd_sc_hd__inv_1"
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert text.endswith(".ends")
    with pytest.raises(tables.TableError):
        tables.kit_subckt("buf_2", netlist)


def test_read_corners():
    corners = {corner["name"]: corner for corner in tables.read_corners()}
    assert corners["tt"]["res"] == "typ"
    assert corners["ss_cold"]["cap"] == "low"
    assert corners["sf_hot"]["process"] == "sf"


def test_measure_corner_without_output(tmp_path):
    log = f"idn = 1e-4\nidp = 5e-5\nkit_w = {tables.expected_kit_width()}\nidn_ref = 1e-4\nidp_ref = 5e-5\n"
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
    with pytest.raises(tables.TableError, match="gmid.txt"):
        tables.measure_corner(corner, tmp_path, log)


def test_measure_corner_wrong_kit_width(tmp_path):
    log = "idn = 1e-4\nidp = 5e-5\nkit_w = 0.65\nidn_ref = 1e-4\nidp_ref = 5e-5\n"
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
    with pytest.raises(tables.TableError, match="wide"):
        tables.measure_corner(corner, tmp_path, log)
