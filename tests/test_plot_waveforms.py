import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "plot_waveforms.py"
spec = importlib.util.spec_from_file_location("plot_waveforms", SCRIPT)
plot_waveforms = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_waveforms)

CASES = Path(__file__).resolve().parent / "cases"


# WAVEFORM FILES

def test_read_vectors():
    columns = plot_waveforms.read_vectors(CASES / "waveform_small.txt", ["sae", "bl", "blb"])
    assert columns["blb"][-1] == pytest.approx(0.8)
    assert len(columns["time"]) == 4


@pytest.mark.parametrize("name", ["waveform_garbled.txt", "no_such_file.txt"])
def test_read_vectors_bad_file(name):
    with pytest.raises(plot_waveforms.WaveformError):
        plot_waveforms.read_vectors(CASES / name, ["sae"])


def test_read_vectors_missing_name():
    with pytest.raises(plot_waveforms.WaveformError, match="q"):
        plot_waveforms.read_vectors(CASES / "waveform_small.txt", ["sae", "q"])


def test_run_conditions_takes_last_definition():
    assert plot_waveforms.run_conditions(CASES / "waveform_deck.sp") == (1.4, -40.0)


def test_run_conditions_missing():
    with pytest.raises(plot_waveforms.WaveformError):
        plot_waveforms.run_conditions(CASES / "waveform_small.txt")


# CROSSINGS

def test_rising_crossing_known_answer():
    time = np.linspace(0, 4e-9, 401)
    ramp = np.clip((time - 1e-9) / 2e-9, 0, 1) * 1.4
    assert plot_waveforms.rising_crossing(time, ramp, 0.7, 0) == pytest.approx(2e-9, abs=1e-12)


def test_rising_crossing_skips_falling_and_earlier_edges():
    time = np.linspace(0, 6e-9, 601)
    pulse = np.interp(time, [0, 1e-9, 1.1e-9, 2e-9, 2.1e-9, 4e-9, 4.1e-9, 6e-9], [0, 0, 1, 1, 0, 0, 1, 1])
    assert plot_waveforms.rising_crossing(time, pulse, 0.5, 0) == pytest.approx(1.05e-9, abs=1e-12)
    assert plot_waveforms.rising_crossing(time, pulse, 0.5, 1.5e-9) == pytest.approx(4.05e-9, abs=1e-12)


def test_rising_crossing_none():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(plot_waveforms.WaveformError):
        plot_waveforms.rising_crossing(time, 1 - time * 1e9, 0.5, 0)


def test_split_sign_follows_bitlines():
    columns = plot_waveforms.read_vectors(CASES / "waveform_small.txt", ["sae", "bl", "blb"])
    sense, split = plot_waveforms.split_at_sense(columns, 1.4)
    assert sense == pytest.approx(1.5e-9)
    assert split == pytest.approx(0.3)
    swapped = columns | {"bl": columns["blb"], "blb": columns["bl"]}
    assert plot_waveforms.split_at_sense(swapped, 1.4)[1] == pytest.approx(-0.3)
