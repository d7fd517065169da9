"""Write error model at the corner of the run: python3 -m model, inside a signoff command bench."""

import os
import pathlib
import sys
import time

import numpy as np

from . import circuit, flow, margin, ngspice, search

TARGET_BETA = 3.09        # an error rate of 1e-3
SUPPLY_TOLERANCE_V = 4e-3  # margin at TARGET_BETA that ends the supply search, about 0.3 sigma
LOWEST_SUPPLY = 0.5
LARGEST_SUPPLY_STEP = 0.2
SUPPLY_STEPS = 8
CURVE_SUPPLIES = (1.0, 1.1, 1.2, 1.3, 1.4)
SEEDS = {"assisted": 1, "unassisted": 2, "reduced": 3, "monte_carlo": 4, "scaled": 5, "transistor_check": 6,
         "interval": 7}
SWAP = [3, 4, 5, 0, 1, 2]     # the cell's two sides exchanged, for the write of 1
SCALED_BETA = 2.5             # sigma, the nearest failure point under the scaled-sigma check
CHECK_SAMPLES = 20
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
    for index, centre in enumerate(result.centres):
        shifts = ", ".join(f"{device.name} {shift:+.2f} ({shift * sigma * 1e3:+.0f} mV)"
                           for device, shift, sigma in zip(devices, centre, sigmas))
        label = "failure point" if index == 0 else f"failure point {index + 1}"
        say(f"model: {name} {label} at {np.linalg.norm(centre):.3f} sigma: {shifts}")
    say(f"model: {name} importance sampling {result.probability.probability:.4g}, relative error "
        f"{result.probability.relative_error:.3g}, {result.probability.failures} of {result.probability.samples} samples failing, "
        f"mixture of {len(result.centres)}")
    say(f"model: {name} transistor margin at that point {result.transistor_margin * 1e3:.2f} mV, "
        f"model {result.model(result.point) * 1e3:.2f} mV")


def reduced_supply(margin_of, point, vdd, cell, guess, say=say):
    """The supply at which the margin at a point (TARGET_BETA along the failure direction) is zero:
    LARGEST_SUPPLY_STEP down from the supply of the run, then secant steps on the margin, which is
    smooth in the supply. A supply whose write fails beyond the knob is too low, and the search
    goes halfway back. Returns the supply and the margin there."""
    tried = []
    supply = vdd - LARGEST_SUPPLY_STEP
    for _ in range(SUPPLY_STEPS):
        cell.set_supply(supply, True)
        try:
            value = margin_of(point, guess, flow.FIRST_STEP, flow.FIT_RESOLUTION)
        except margin.BeyondKnob:
            value = None
        shown = "beyond the knob" if value is None else f"{value * 1e3:.1f} mV"
        say(f"model: supply {supply:.3f} V, margin at {np.linalg.norm(point):.2f} sigma {shown}")
        if value is not None and abs(value) <= SUPPLY_TOLERANCE_V:
            return supply, value
        if value is None:
            above = [each for each, found in tried if found > 0]
            supply = (supply + min(above, default=vdd)) / 2
            continue
        tried.append((supply, value))
        guess = value
        if len(tried) < 2:
            supply -= LARGEST_SUPPLY_STEP
            continue
        (v1, m1), (v2, m2) = tried[-2:]
        step = m2 * (v2 - v1) / (m2 - m1) if m2 != m1 else LARGEST_SUPPLY_STEP
        supply -= float(np.clip(step, -LARGEST_SUPPLY_STEP, LARGEST_SUPPLY_STEP))
        if not LOWEST_SUPPLY <= supply <= vdd:
            break
    raise flow.NotSettled("no supply with an error rate near 1e-3 was found")


def both_directions(margin_of, cell, supply, assist, seeds, pairs=None, previous=None, name="", log=say):
    """The failure points of the write of 0 and of the write of 1 at one supply and mode. The write of 1
    starts from the mirror image of the write of 0 where no previous model of its own is given."""
    results = []
    for direction in (0, 1):
        cell.set_state(supply, assist, direction)
        label = f"{name} write of {direction}"
        if previous is not None:
            own_pairs, own_previous = previous[direction].model.pairs, previous[direction].model
            guide = previous[direction].point
        elif direction == 1:
            own_pairs = flow.mirrored_pairs(results[0].model.pairs, SWAP)
            own_previous = flow.mirrored(results[0].model, SWAP)
            guide = results[0].point[SWAP]
        else:
            own_pairs, own_previous, guide = pairs, None, None
        before = cell.transients
        results.append(flow.failure_point(margin_of, len(SWAP), seeds[direction], own_pairs, own_previous, guide,
                                          log=lambda text: log(f"model: {label} " + text)))
        log(f"model: {label} took {cell.transients - before} transients")
    return results


def error_rate_curve(margin_of, cell, devices, sigmas):
    """Error rate with and without assist at each supply of the cell and write path, with the access
    timing of the corner, both write directions summed. Outside sign-off: it takes about twenty flows."""
    previous = {}
    for supply in CURVE_SUPPLIES:
        for assist in (True, False):
            name = "assisted" if assist else "unassisted"
            try:
                results = both_directions(margin_of, cell, supply, assist, (SEEDS[name], SEEDS[name] + 10),
                                          previous=previous.get(assist), name=f"{supply} V {name}")
            except (margin.MarginError, search.NoFailure, flow.NotSettled) as error:
                say(f"curve: supply {supply:.2f} {name} no figure ({error})")
                continue
            previous[assist] = results
            for direction, result in enumerate(results):
                describe(f"{supply} V {name} write of {direction}", result, devices, sigmas)
            total = sum(result.probability.probability for result in results)
            say(f"curve: supply {supply:.2f} {name} {total:.4g} "
                f"distance {min(result.distance for result in results):.3f}")


def transistor_check(results, cell, vdd, seed):
    """Importance samples of each direction simulated as transistors: pass or fail against the model's."""
    rng = np.random.default_rng(seed)
    disagreements = []
    for direction, result in enumerate(results):
        cell.set_state(vdd, True, direction)
        for point in flow.importance_draws(result, CHECK_SAMPLES // len(results), rng):
            model_fails = result.model(point) <= 0
            transistor_fails = not cell.holds(point, 0.0)
            if model_fails != transistor_fails:
                disagreements.append((direction, float(result.model(point))))
    return disagreements


def report(results, prefix, distance, ends):
    """The summed rate of both write directions, its intervals and each direction's distance."""
    total = sum(result.probability.probability for result in results)
    error = np.sqrt(sum((result.probability.probability * result.probability.relative_error) ** 2
                        for result in results)) / total
    nearest = min(range(len(results)), key=lambda direction: results[direction].distance)
    say(f"{prefix} = {total:.4g}")
    say(f"{prefix}_low = {sum(end[2] for end in ends):.4g}")
    say(f"{prefix}_high = {sum(end[3] for end in ends):.4g}")
    say(f"{prefix}_relative_error = {error:.3g}")
    say(f"{distance} = {results[nearest].distance:.3f}")
    say(f"{distance}_near = {ends[nearest][0]:.3f}")
    say(f"{distance}_far = {ends[nearest][1]:.3f}")
    for direction, (result, end) in enumerate(zip(results, ends)):
        say(f"{prefix}_write{direction} = {result.probability.probability:.4g}")
        say(f"{prefix}_write{direction}_low = {end[2]:.4g}")
        say(f"{prefix}_write{direction}_high = {end[3]:.4g}")
        say(f"{distance.replace('_sigma', '')}_write{direction}_sigma = {result.distance:.3f}")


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
    deck = folder / "sigma_nominal.sp"
    deck.write_text(circuit.sigma_deck(header.read_text(), devices, circuit.SIGMA_SEEDS[0], 1, mismatch=False))
    nominal = ngspice.run_batch(deck, folder / "sigma_nominal.log", TIMEOUT_S)
    parts = {}
    for seed in circuit.SIGMA_SEEDS:
        deck = folder / f"sigma_{seed}.sp"
        deck.write_text(circuit.sigma_deck(header.read_text(), devices, seed, circuit.SIGMA_COPIES))
        text = ngspice.run_batch(deck, folder / f"sigma_{seed}.log", TIMEOUT_S)
        for label, shifts in circuit.read_delvto(text, nominal, devices, circuit.SIGMA_COPIES).items():
            parts.setdefault(label, []).append(shifts)
    spreads = circuit.sigmas_of({label: np.concatenate(shifts) for label, shifts in parts.items()}, devices)
    sigmas = np.array([spread.sigma for spread in spreads])
    relative_error = max(spread.relative_error for spread in spreads)
    for device, spread in zip(devices, spreads):
        say(f"model: {device.name} w={device.width} l={device.length} delvto sigma {spread.sigma * 1e3:.2f} mV, "
            f"mean {spread.mean * 1e3:+.2f} mV, {len(spread.shifts)} copies, standard error {spread.relative_error * 100:.2f}%")

    # WRITE MARGIN CIRCUIT
    deck = folder / "margin.sp"
    deck.write_text(circuit.margin_deck(header, netlist, root, timing, vdd))
    session = ngspice.Session(deck, folder / "margin.log", TIMEOUT_S)
    cell = margin.MarginCircuit(session, devices, sigmas, vdd, (circuit.LEAD_NS + circuit.ACCESS_NS) * 1e-9,
                                circuit.MAX_STEP_S)
    runs = []

    def margin_of(point, guess, step, resolution=margin.RESOLUTION_V):
        value = cell.margin(point, guess, step, resolution)
        runs.append(value)
        return value

    if "--curve" in sys.argv[1:]:
        error_rate_curve(margin_of, cell, devices, sigmas)
        session.close()
        return

    if "--unassisted" in sys.argv[1:]:
        try:
            unassisted = both_directions(margin_of, cell, vdd, False, (SEEDS["unassisted"], SEEDS["unassisted"] + 10),
                                         name="unassisted")
        except (margin.MarginError, search.NoFailure, flow.NotSettled, ngspice.SimulationError, ValueError) as error:
            session.close()
            raise SystemExit(f"model: {error}")
        session.close()
        for direction, result in enumerate(unassisted):
            describe(f"unassisted write of {direction}", result, devices, sigmas)
        say(f"model: {len(runs)} transistor margins, {cell.transients} transients, {time.monotonic() - started:.0f} s")
        report(unassisted, "write_ber_unassisted", "failure_distance_unassisted_sigma",
               [flow.interval(result, relative_error, SEEDS["interval"]) for result in unassisted])
        return

    try:
        assisted = both_directions(margin_of, cell, vdd, True, (SEEDS["assisted"], SEEDS["assisted"] + 10),
                                   name="assisted")
        for direction, result in enumerate(assisted):
            describe(f"assisted write of {direction}", result, devices, sigmas)
        disagreements = transistor_check(assisted, cell, vdd, SEEDS["transistor_check"])

        unassisted = both_directions(margin_of, cell, vdd, False, (SEEDS["unassisted"], SEEDS["unassisted"] + 10),
                                     previous=assisted, name="unassisted")
        for direction, result in enumerate(unassisted):
            describe(f"unassisted write of {direction}", result, devices, sigmas)

        spent = cell.transients
        worse = min(range(2), key=lambda direction: assisted[direction].distance)
        cell.set_state(vdd, True, worse)
        direction = assisted[worse].point / assisted[worse].distance
        target = TARGET_BETA * direction
        supply, found = reduced_supply(margin_of, target, vdd, cell, assisted[worse].model(target))
        cell.set_state(supply, True, worse)
        # Guesses from the 1.4 V fit, shifted to the margin found at the target point
        nominal = assisted[worse].model
        reduced = flow.failure_point(margin_of, len(devices), SEEDS["reduced"], nominal.pairs,
                                     lambda points: found + nominal(points) - nominal(target),
                                     assisted[worse].point, log=lambda text: say("model: reduced supply " + text))
        say(f"model: reduced supply took {cell.transients - spent} transients")
        describe(f"assisted write of {worse} at {supply:.3f} V", reduced, devices, sigmas)
        plain = flow.plain_monte_carlo(reduced, SEEDS["monte_carlo"])
        if reduced.probability.probability == 0:
            raise flow.NotSettled("importance sampling found no failure at the reduced supply")
    except (margin.MarginError, search.NoFailure, flow.NotSettled, ngspice.SimulationError, ValueError) as error:
        session.close()
        raise SystemExit(f"model: {error}")
    session.close()

    scale, scaled_plain, scaled_failures, scaled_weighted = flow.scaled_check(assisted, SCALED_BETA, SEEDS["scaled"])
    if scaled_weighted == 0 or scaled_failures == 0:
        raise SystemExit("model: the scaled-sigma check found no failure")
    ends = {name: [flow.interval(result, relative_error, SEEDS["interval"]) for result in results]
            for name, results in (("assisted", assisted), ("unassisted", unassisted))}

    # FIGURES
    say(f"model: {len(runs)} transistor margins, {cell.transients} transients, {time.monotonic() - started:.0f} s")
    say("model: every figure below comes from the error model (importance sampling or plain Monte Carlo "
        "of the quadratic fits), except mpfp_error_mv and transistor_check_disagreements, which compare it "
        "with transistor runs; intervals hold every threshold sigma at the ends of its 95% interval")
    report(assisted, "write_ber", "failure_distance_sigma", ends["assisted"])
    report(unassisted, "write_ber_unassisted", "failure_distance_unassisted_sigma", ends["unassisted"])
    say(f"mpfp_error_mv = {max(result.error_v for result in assisted) * 1e3:.2f}")
    say(f"mc_supply_v = {supply:.3f}")
    say(f"mc_write_ber = {plain.probability:.4g}")
    say(f"mc_failures = {plain.failures}")
    say(f"is_write_ber = {reduced.probability.probability:.4g}")
    say(f"mc_is_ratio = {plain.probability / reduced.probability.probability:.4f}")
    say(f"scaled_sigma_factor = {scale:.3f}")
    say(f"scaled_mc_write_ber = {scaled_plain:.4g}")
    say(f"scaled_mc_failures = {scaled_failures}")
    say(f"scaled_is_write_ber = {scaled_weighted:.4g}")
    say(f"scaled_mc_is_ratio = {scaled_plain / scaled_weighted:.4f}")
    for direction, model_margin in disagreements:
        say(f"model: transistor check disagrees on the write of {direction}, model margin {model_margin * 1e3:.1f} mV")
    say(f"transistor_check_samples = {CHECK_SAMPLES}")
    say(f"transistor_check_disagreements = {len(disagreements)}")


if __name__ == "__main__":
    main()
