"""Write error model at the corner of the run: python3 -m model, inside a signoff command bench."""

import os
import pathlib
import sys
import time

import numpy as np

from . import circuit, flow, margin, ngspice, search

TARGET_BETA = 3.09        # an error rate of 1e-3
BETA_TOLERANCE = 0.3
LOWEST_SUPPLY = 0.5
LARGEST_SUPPLY_STEP = 0.2
SUPPLY_STEPS = 8
CURVE_SUPPLIES = (1.0, 1.1, 1.2, 1.3, 1.4)
SEEDS = {"assisted": 1, "unassisted": 2, "reduced": 3, "monte_carlo": 4}
TIMEOUT_S = 600


STARTED = time.monotonic()


def say(text):
    if text.startswith("model: "):
        text = f"model: [{time.monotonic() - STARTED:4.0f} s] {text[7:]}"
    print(text, flush=True)


def environment():
    try:
        return (pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
                pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SystemExit(f"model: {missing} is not set; run it as a signoff command bench")


def describe(name, result, devices, sigmas):
    shifts = ", ".join(f"{device.name} {shift:+.2f} ({shift * sigma * 1e3:+.0f} mV)"
                       for device, shift, sigma in zip(devices, result.point, sigmas))
    say(f"model: {name} failure point at {result.distance:.3f} sigma: {shifts}")
    say(f"model: {name} importance sampling {result.probability.probability:.4g}, relative error "
        f"{result.probability.relative_error:.3g}, {result.probability.failures} of {result.probability.samples} samples failing")
    say(f"model: {name} transistor margin at that point {result.transistor_margin * 1e3:.2f} mV, "
        f"model {result.model(result.point) * 1e3:.2f} mV")


def distance_along(margin_of, direction, supply, cell, guess):
    """Distance to the failure edge along one direction, from a parabola through the margins at
    0, 3 and 6 sigma. A cell that fails at the origin is at distance 0."""
    cell.set_supply(supply, True)
    try:
        margins = [margin_of(np.zeros(len(direction)), guess, flow.FIRST_STEP)]
    except margin.MarginError:
        margins = [-1.0]
    if margins[0] <= 0:
        say(f"model: supply {supply:.3f} V, the nominal cell fails")
        return 0.0, guess
    for step in (3, 6):
        margins.append(margin_of(step * direction, margins[-1], flow.FIRST_STEP))
    curve = np.polynomial.Polynomial.fit([0, 3, 6], margins, 2).convert()
    edges = [root.real for root in curve.roots() if abs(root.imag) < 1e-9 and root.real > 0]
    if edges:
        distance = min(edges)
    else:
        distance = 6 + margins[2] * 3 / (margins[1] - margins[2]) if margins[1] > margins[2] else float("inf")
    say(f"model: supply {supply:.3f} V, margins {', '.join(f'{value * 1e3:.1f}' for value in margins)} mV "
        f"at 0, 3 and 6 sigma, failure edge at {distance:.2f} sigma")
    return distance, margins[0]


def reduced_supply(margin_of, direction, vdd, cell, guess):
    """The supply at which the failure edge along the direction is near TARGET_BETA: steps of
    LARGEST_SUPPLY_STEP down from the supply of the run until the edge is bracketed, then secant
    steps inside the bracket."""
    above = below = None
    supply = vdd - LARGEST_SUPPLY_STEP
    for _ in range(SUPPLY_STEPS):
        beta, guess = distance_along(margin_of, direction, supply, cell, guess)
        if abs(beta - TARGET_BETA) < BETA_TOLERANCE:
            return supply
        if beta > TARGET_BETA:
            above = (supply, beta) if above is None or supply < above[0] else above
        else:
            below = (supply, beta) if below is None or supply > below[0] else below
        if below is None:
            supply -= LARGEST_SUPPLY_STEP
        elif above is None:
            supply += LARGEST_SUPPLY_STEP / 2
        else:
            (v1, b1), (v2, b2) = above, below
            supply = v2 + (TARGET_BETA - b2) * (v1 - v2) / (b1 - b2)
        if not LOWEST_SUPPLY <= supply <= vdd:
            break
    raise flow.NotSettled("no supply with an error rate near 1e-3 was found")


def error_rate_curve(margin_of, cell, devices, sigmas):
    """Error rate with and without assist at each supply of the cell and write path, with the access
    timing of the corner. Outside sign-off: it takes about ten flows."""
    pairs = previous = None
    for supply in CURVE_SUPPLIES:
        for assist in (True, False):
            name = "assisted" if assist else "unassisted"
            cell.set_supply(supply, assist)
            try:
                result = flow.failure_point(margin_of, len(devices), SEEDS[name], pairs, previous,
                                            log=lambda text: say(f"model: {supply} V {name} " + text))
            except (margin.MarginError, search.NoFailure, flow.NotSettled) as error:
                say(f"curve: supply {supply:.2f} {name} no figure ({error})")
                continue
            pairs, previous = result.model.pairs, result.model
            describe(f"{supply} V {name}", result, devices, sigmas)
            say(f"curve: supply {supply:.2f} {name} {result.probability.probability:.4g} "
                f"distance {result.distance:.3f}")


def main():
    started = time.monotonic()
    header, netlist, folder, vdd = environment()
    root = pathlib.Path.cwd()
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / \
        "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    netlist_text = netlist.read_text()
    devices = circuit.cell_devices(netlist_text)

    # ACCESS TIMING OF THE CORNER
    stimulus = root / "benches/stimulus/model.sp"
    deck = folder / "timing.sp"
    deck.write_text(circuit.timing_deck(header, netlist, root, library, folder / "timing.txt"))
    ngspice.run_batch(deck, folder / "timing.log", TIMEOUT_S)
    timing = circuit.read_timing(folder / "timing.txt", circuit.write_edge(stimulus), vdd)
    say(f"model: access timing from the sequencer, row decoder and bit 15 at {vdd} V "
        f"({time.monotonic() - started:.0f} s)")

    # THRESHOLD SIGMAS
    deck = folder / "sigma.sp"
    deck.write_text(circuit.sigma_deck(header, devices, folder / "sigma.txt"))
    ngspice.run_batch(deck, folder / "sigma.log", TIMEOUT_S)
    sigmas = circuit.read_sigmas(folder / "sigma.txt", devices)
    for device, sigma in zip(devices, sigmas):
        say(f"model: {device.name} w={device.width} l={device.length} threshold sigma {sigma * 1e3:.2f} mV")

    # WRITE MARGIN CIRCUIT
    deck = folder / "margin.sp"
    deck.write_text(circuit.margin_deck(header, netlist, root, timing, vdd))
    session = ngspice.Session(deck, folder / "margin.log", TIMEOUT_S)
    cell = margin.MarginCircuit(session, devices, sigmas, vdd, (circuit.LEAD_NS + circuit.ACCESS_NS) * 1e-9,
                                circuit.MAX_STEP_S)
    runs = []

    def margin_of(point, guess, step):
        value = cell.margin(point, guess, step)
        runs.append(value)
        return value

    if "--curve" in sys.argv[1:]:
        error_rate_curve(margin_of, cell, devices, sigmas)
        session.close()
        return

    try:
        assisted = flow.failure_point(margin_of, len(devices), SEEDS["assisted"], log=lambda text: say("model: assisted " + text))
        describe("assisted", assisted, devices, sigmas)

        cell.set_supply(vdd, False)
        unassisted = flow.failure_point(margin_of, len(devices), SEEDS["unassisted"], assisted.model.pairs,
                                        assisted.model, log=lambda text: say("model: unassisted " + text))
        describe("unassisted", unassisted, devices, sigmas)

        direction = assisted.point / assisted.distance
        supply = reduced_supply(margin_of, direction, vdd, cell, assisted.margins[0])
        cell.set_supply(supply, True)
        reduced = flow.failure_point(margin_of, len(devices), SEEDS["reduced"], assisted.model.pairs,
                                     log=lambda text: say("model: reduced supply " + text))
        describe(f"assisted at {supply:.3f} V", reduced, devices, sigmas)
        plain = flow.plain_monte_carlo(reduced, SEEDS["monte_carlo"])
        if reduced.probability.probability == 0:
            raise flow.NotSettled("importance sampling found no failure at the reduced supply")
    except (margin.MarginError, search.NoFailure, flow.NotSettled, ngspice.SimulationError, ValueError) as error:
        session.close()
        raise SystemExit(f"model: {error}")
    session.close()

    # FIGURES
    say(f"model: {len(runs)} transistor margins, {cell.transients} transients, {time.monotonic() - started:.0f} s")
    say("model: every figure below comes from the error model (importance sampling or plain Monte Carlo "
        "of the quadratic fit), except mpfp_error_mv, which compares it with a transistor run")
    say(f"write_ber = {assisted.probability.probability:.4g}")
    say(f"write_ber_relative_error = {assisted.probability.relative_error:.3g}")
    say(f"failure_distance_sigma = {assisted.distance:.3f}")
    say(f"mpfp_error_mv = {assisted.error_v * 1e3:.2f}")
    say(f"write_ber_unassisted = {unassisted.probability.probability:.4g}")
    say(f"failure_distance_unassisted_sigma = {unassisted.distance:.3f}")
    say(f"mc_supply_v = {supply:.3f}")
    say(f"mc_write_ber = {plain.probability:.4g}")
    say(f"mc_failures = {plain.failures}")
    say(f"is_write_ber = {reduced.probability.probability:.4g}")
    say(f"mc_is_ratio = {plain.probability / reduced.probability.probability:.4f}")


if __name__ == "__main__":
    main()
