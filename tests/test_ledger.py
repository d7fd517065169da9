import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
spec = importlib.util.spec_from_file_location("ledger", SCRIPTS / "ledger.py")
ledger = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ledger)

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def synthetic():
    """Every net flat at 0 V except one WE pulse of 1.8 V in each write; each block draws a steady
    current, the columns 2 mA during writes only."""
    time = np.arange(0, 232e-9, 0.05e-9)
    index = np.floor((time - ledger.FIRST_EDGE) / ledger.PERIOD)
    phase = time - ledger.FIRST_EDGE - index * ledger.PERIOD
    write = (index % 2 == 0) & (index >= 0)
    waveforms = {"time": time, "vseq#branch": np.full_like(time, -1e-3), "vdec#branch": np.zeros_like(time),
                 "vcol#branch": np.where(write, -2e-3, 0.0)}
    for _, _, _, members, _ in ledger.NETS:
        for member in members:
            waveforms[member] = np.zeros_like(time)
    waveforms["xmem.we"] = np.where(write & (phase > 1e-9) & (phase < 6e-9), VDD, 0.0)
    capacitances = {probe: 10.0 for _, _, probe, _, _ in ledger.NETS}
    capacitances["we"] = 150.0
    return waveforms, capacitances


def row(rows, block, item):
    return next(r for r in rows if r[0] == block and r[1] == item)


# KNOWN ANSWERS

def test_block_energy_and_net_energy():
    rows = ledger.ledger(*synthetic(), VDD)
    sequencer = row(rows, "sequencer", "block supply")[4]
    assert sequencer["write"] == pytest.approx(1e-3 * 10e-9 * VDD * 1e15, rel=0.01)  # 18 fJ an access
    assert sequencer["read"] == pytest.approx(sequencer["write"], rel=0.01)
    columns = row(rows, "columns", "block supply")[4]
    assert columns["write"] == pytest.approx(2e-3 * 10e-9 * VDD * 1e15, rel=0.02)
    assert columns["read"] == pytest.approx(0.0, abs=0.01 * columns["write"])

    we = row(rows, "sequencer", "WE")
    assert we[3]["write"] == pytest.approx(VDD) and we[3]["read"] == 0
    assert we[4]["write"] == pytest.approx(150.0 * VDD * VDD)  # C V VDD, 486 fJ
    left = row(rows, "sequencer", "left over")[4]
    assert left["write"] == pytest.approx(sequencer["write"] - 150.0 * VDD * VDD, rel=1e-6)


def test_rises_count_only_upward_steps():
    values = np.array([0.0, 1.0, 0.5, 1.5, -0.2, 0.3])
    every = np.ones(5, dtype=bool)
    assert ledger.rises(values, every) == pytest.approx(1.0 + 1.0 + 0.3)
    assert ledger.rises(values[::-1], every) == pytest.approx(1.5 + 0.5)


def test_copies_multiply_the_swing():
    waveforms, capacitances = synthetic()
    time = waveforms["time"]
    index = np.floor((time - ledger.FIRST_EDGE) / ledger.PERIOD)
    read = (index % 2 == 1)
    phase = time - ledger.FIRST_EDGE - index * ledger.PERIOD
    waveforms["xmem.xcol15.xcore_xsense_tail"] = np.where(read & (phase > 1e-9) & (phase < 4e-9), 1.0, 0.0)
    tail = row(ledger.ledger(waveforms, capacitances, VDD), "columns", "sense tail")
    assert tail[3]["read"] == pytest.approx(16.0)
    assert tail[3]["write"] == 0


def test_windows_split_writes_reads_and_unassisted_writes():
    masks = ledger.access_masks(np.array([0.0, 1e-9, 31e-9, 32e-9, 41e-9, 42e-9]))
    assert masks["write"].tolist() == [False, False, True, True, False]
    assert ledger.access_masks(np.array([30e-9, 31e-9, 42e-9, 43e-9, 150e-9, 151e-9]))["read"].tolist() == [
        False, False, True, False, False]
    unassisted = ledger.access_masks(np.array([150e-9, 151e-9, 162e-9, 163e-9]))["unassisted write"]
    assert unassisted.tolist() == [True, True, False]


# BAD INPUTS

def test_missing_capacitance_fails():
    waveforms, capacitances = synthetic()
    del capacitances["sae"]
    with pytest.raises(ledger.WaveformError, match="sae"):
        ledger.ledger(waveforms, capacitances, VDD)


def test_missing_waveform_fails():
    waveforms, capacitances = synthetic()
    del waveforms["xmem.boost"]
    with pytest.raises(ledger.WaveformError, match="boost"):
        ledger.ledger(waveforms, capacitances, VDD)


@pytest.mark.parametrize("name", ["waveform_garbled.txt", "no_such_file.txt"])
def test_bad_waveform_file_fails(name):
    with pytest.raises(ledger.WaveformError):
        ledger.read_waveforms(CASES / name)


def test_capacitance_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\ncap_we_ff = 1.52e+02\ncap_sae_ff = 2.2e2\n")
    assert ledger.read_capacitances(log) == {"we": 152.0, "sae": 220.0}
    log.write_text("cap_we_ff = 1.5x2\n")
    with pytest.raises(ledger.WaveformError, match="garbled"):
        ledger.read_capacitances(log)
    log.write_text("cap_we_ff = -3\n")
    with pytest.raises(ledger.WaveformError):
        ledger.read_capacitances(log)
    with pytest.raises(ledger.WaveformError):
        ledger.read_capacitances(tmp_path / "none.log")


def test_current_columns_are_renamed():
    assert ledger.plain_name("I(vseq)") == "vseq#branch"
    assert ledger.plain_name("v(xmem.we)") == "xmem.we"
    assert ledger.plain_name("q15") == "q15"
