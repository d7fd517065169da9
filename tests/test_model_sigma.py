import math
import os
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import circuit, ngspice  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# The kit's delvto mismatch of nfet_01v8 and pfet_01v8, typed in: a Gaussian term of this size over
# sqrt(l w), with size factors on the NMOS only (l and w in um).
NMOS_SLOPE_V = 3.356e-3
PMOS_SLOPE_V = 5.856e-3


def kit_sigma(kind, width, length):
    sigma = (NMOS_SLOPE_V if kind == "n" else PMOS_SLOPE_V) / math.sqrt(length * width)
    if kind == "n":
        sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return sigma


def test_kit_expression_as_typed():
    assert kit_sigma("n", 0.42, 0.15) == pytest.approx(55.4e-3, rel=2e-3)
    assert kit_sigma("n", 0.84, 0.15) == pytest.approx(24.3e-3, rel=2e-3)
    assert kit_sigma("p", 0.42, 0.15) == pytest.approx(23.3e-3, rel=2e-3)


def typical_header(seed):
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param mismatch_factor=1",
             ".param corner_factor=1", ".param process_mc_factor=1"]
    lines += [f".include {KIT}/continuous/{name}.spice" for name in
              ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet")]
    lines += [f".include {KIT}/corners/tt.spice", f".option seed={seed} klu", ".temp 27", ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


def test_own_seed_replaces_the_header_seed():
    text = circuit.own_seed(".option seed=1 method=gear klu\n.temp 27\n", 105)
    assert "seed=1 " not in text and ".option method=gear klu" in text and text.rstrip().endswith(".option seed=105")


def test_delvto_sigma_of_the_cell_devices_follows_the_kit(tmp_path, monkeypatch):
    """The model's own decks, with its own seeds, against the kit's expression within 2%."""
    if not (KIT / "continuous/models_fet.spice").exists():
        pytest.fail(f"no kit models under {KIT}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    devices = [circuit.Device("xpg1", "sky130_fd_pr__nfet_01v8", 0.42, 0.15),
               circuit.Device("xpu1", "sky130_fd_pr__pfet_01v8", 0.42, 0.15)]
    deck = tmp_path / "nominal.sp"
    deck.write_text(circuit.sigma_deck(typical_header(1), devices, 1, 1, mismatch=False))
    nominal = ngspice.run_batch(deck, tmp_path / "nominal.log", 300)
    parts = {}
    for seed in circuit.SIGMA_SEEDS:
        deck = tmp_path / f"sigma_{seed}.sp"
        # The header's seed must not matter, so it differs from the model's own on purpose.
        deck.write_text(circuit.sigma_deck(typical_header(seed + 1000), devices, seed, circuit.SIGMA_COPIES))
        text = ngspice.run_batch(deck, tmp_path / f"sigma_{seed}.log", 300)
        for label, shifts in circuit.read_delvto(text, nominal, devices, circuit.SIGMA_COPIES).items():
            parts.setdefault(label, []).append(shifts)
    spreads = circuit.sigmas_of({label: np.concatenate(shifts) for label, shifts in parts.items()}, devices)
    assert len(spreads[0].shifts) >= 4000
    assert spreads[0].sigma == pytest.approx(kit_sigma("n", 0.42, 0.15), rel=0.02)
    assert spreads[1].sigma == pytest.approx(kit_sigma("p", 0.42, 0.15), rel=0.02)
    assert abs(spreads[0].mean) < 3 * spreads[0].sigma / math.sqrt(len(spreads[0].shifts))


NOMINAL = "@m.xn420x150_0.msky130_fd_pr__nfet_01v8[delvto] = 1.0e-01\n"


def test_delvto_printout_without_the_nominal_fails():
    devices = [circuit.Device("xpg1", "sky130_fd_pr__nfet_01v8", 0.42, 0.15)]
    text = "@m.xn420x150_0.msky130_fd_pr__nfet_01v8[delvto] = 1.0e-02\n@m.xn420x150_1.msky130_fd_pr__nfet_01v8[delvto] = 2.0e-02\n"
    with pytest.raises(ValueError):
        circuit.read_delvto(text, "", devices, 2)


def test_delvto_printout_with_a_copy_missing_fails():
    devices = [circuit.Device("xpg1", "sky130_fd_pr__nfet_01v8", 0.42, 0.15)]
    with pytest.raises(ValueError):
        circuit.read_delvto("@m.xn420x150_0.msky130_fd_pr__nfet_01v8[delvto] = 1.0e-02\n", NOMINAL, devices, 2)


def test_garbled_delvto_printout_fails():
    devices = [circuit.Device("xpg1", "sky130_fd_pr__nfet_01v8", 0.42, 0.15)]
    text = ("@m.xn420x150_0.msky130_fd_pr__nfet_01v8[delvto] = 1.0e-02\n"
            "@m.xn420x150_1.msky130_fd_pr__nfet_01v8[delvto] = 2.0e-0x\n")
    with pytest.raises(ValueError):
        circuit.read_delvto(text, NOMINAL, devices, 2)


def test_delvto_shifts_are_taken_from_the_nominal():
    devices = [circuit.Device("xpg1", "sky130_fd_pr__nfet_01v8", 0.42, 0.15)]
    text = ("@m.xn420x150_0.msky130_fd_pr__nfet_01v8[delvto] = 1.5e-01\n"
            "@m.xn420x150_1.msky130_fd_pr__nfet_01v8[delvto] = 0.5e-01\n")
    shifts = circuit.read_delvto(text, NOMINAL, devices, 2)["n420x150"]
    assert np.allclose(shifts, [0.05, -0.05])
    assert circuit.Spread(np.array([0.05, -0.05, 0.0])).sigma == pytest.approx(0.05)
