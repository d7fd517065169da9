"""Write margin: the largest rise of the write driver's ground for which the written value still holds."""

import dataclasses

import numpy as np

RESOLUTION_V = 1e-3
FIRST_STEP_V = 0.02
LIMIT_V = 1.5
BITLINE_FLOOR_V = -0.40    # the kick window's deep end; the knob stops where the bitline would pass it
FLOOR_TOLERANCE_V = 0.005


class MarginError(RuntimeError):
    pass


class BeyondKnob(MarginError):
    """The write fails even with the ground at the knob's floor, so the margin is not measured."""


def bisect_margin(holds, guess=0.0, resolution=RESOLUTION_V, step=FIRST_STEP_V, limit=LIMIT_V, floor=-LIMIT_V):
    """Bracket the pass/fail edge of holds(ground) from a guess, then halve it to the resolution.

    holds must be True at low ground and False at high ground. The result is the middle of the last
    bracket, so it lies within half the resolution of the edge. The ground never goes below the floor.
    """
    low = high = None
    guess = max(guess, floor)
    if holds(guess):
        low = guess
        while high is None:
            probe = low + step
            if probe > limit:
                raise MarginError(f"the write still works with its ground at {probe:.3f} V")
            if holds(probe):
                low, step = probe, step * 2
            else:
                high = probe
    else:
        high = guess
        while low is None:
            if high <= floor:
                raise BeyondKnob(f"the write fails even with its ground at the floor, {floor:.3f} V")
            probe = max(high - step, floor)
            if holds(probe):
                low = probe
            else:
                high, step = probe, step * 2
    # Brackets are halved from steps of 2^k mV, so a width equal to the resolution must end the loop
    # despite rounding.
    while high - low > resolution * (1 + 1e-9):
        middle = (low + high) / 2
        if holds(middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2


@dataclasses.dataclass(frozen=True)
class State:
    supply: float
    assist: bool
    direction: int     # 0 writes a 0 into a cell holding 1 (BL kicked), 1 writes a 1 into a cell holding 0

    def describe(self):
        return f"{self.supply:.3f} V, {'assisted' if self.assist else 'unassisted'}, write of {self.direction}"


class MarginCircuit:
    """The margin deck in one ngspice session, with the cell's threshold shifts set by alter."""

    def __init__(self, session, devices, sigmas, vdd, end_s, max_step_s):
        self.session = session
        self.end_s = end_s
        self.tran = f"tran 20p {end_s:.6g} 0 {max_step_s:.6g}"
        self.devices = devices
        self.sigmas = np.asarray(sigmas)
        self.state = State(vdd, True, 0)
        self.nominal = np.array([self.read(device.delvto) for device in devices])
        self.floors = {}
        self.transients = 0

    def read(self, vector):
        text = self.session.command([f"print {vector}"])
        for line in text.splitlines():
            if line.strip().startswith(vector):
                return float(line.split("=")[1])
        raise MarginError(f"ngspice did not print {vector}")

    def set_state(self, supply, assist, direction=0):
        """Cell and write path supply, assist and write direction; a reset re-reads the PWL levels and the .ic."""
        state = State(supply, bool(assist), int(direction))
        if state == self.state:
            return
        self.session.command([f"alterparam vc={supply}", f"alterparam assist={int(assist)}",
                              f"alterparam flip={int(direction)}", "reset"])
        self.state = state
        self.nominal = np.array([self.read(device.delvto) for device in self.devices])

    def set_supply(self, supply, assist):
        self.set_state(supply, assist, self.state.direction)

    def run(self, shifts, ground, bitline=False):
        alters = [f"alter {device.delvto}={nominal + shift * sigma:.6g}"
                  for device, nominal, shift, sigma in zip(self.devices, self.nominal, shifts, self.sigmas)]
        end = f"{self.end_s:.6g}"
        kicked = "blb" if self.state.direction else "bl"
        measures = [f"meas tran q_end find v(xcell0.q) at={end}", f"meas tran qb_end find v(xcell0.qb) at={end}"]
        names = ["q_end", "qb_end"]
        if bitline:
            measures.append(f"meas tran bitline_min min v({kicked})")
            names.append("bitline_min")
        found = self.session.measure(alters + [f"alter vg dc={ground:.6g}", self.tran] + measures, names)
        self.transients += 1
        return found

    def holds(self, shifts, ground):
        """True if the cell, shifted by the given sigmas, ends the access with the written value."""
        found = self.run(shifts, ground)
        low, high = ("qb_end", "q_end") if self.state.direction else ("q_end", "qb_end")
        return found[low] < self.state.supply / 2 < found[high]

    def floor(self):
        """The ground at which the nominal cell's kicked bitline reaches BITLINE_FLOOR_V, by secant steps
        from a ground of 0, once for each state."""
        if self.state not in self.floors:
            zeros = np.zeros(len(self.devices))
            grounds, minima = [0.0], [self.run(zeros, 0.0, True)["bitline_min"]]
            ground = BITLINE_FLOOR_V - minima[0]
            for _ in range(4):
                grounds.append(ground)
                minima.append(self.run(zeros, ground, True)["bitline_min"])
                if abs(minima[-1] - BITLINE_FLOOR_V) < FLOOR_TOLERANCE_V:
                    break
                slope = (minima[-1] - minima[-2]) / (grounds[-1] - grounds[-2])
                if slope <= 0:
                    raise MarginError(f"the bitline does not follow the knob ({self.state.describe()})")
                ground = grounds[-1] + (BITLINE_FLOOR_V - minima[-1]) / slope
            else:
                raise MarginError(f"no ground puts the bitline at {BITLINE_FLOOR_V} V ({self.state.describe()})")
            self.floors[self.state] = grounds[-1]
        return self.floors[self.state]

    def margin(self, shifts, guess=0.0, step=FIRST_STEP_V, resolution=RESOLUTION_V):
        return bisect_margin(lambda ground: self.holds(shifts, ground), guess, resolution, step, floor=self.floor())
