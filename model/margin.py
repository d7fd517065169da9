"""Write margin: the largest rise of the write driver's ground for which the written value still holds."""

import numpy as np

RESOLUTION_V = 1e-3
FIRST_STEP_V = 0.02
LIMIT_V = 1.5


class MarginError(RuntimeError):
    pass


def bisect_margin(holds, guess=0.0, resolution=RESOLUTION_V, step=FIRST_STEP_V, limit=LIMIT_V):
    """Bracket the pass/fail edge of holds(ground) from a guess, then halve it to the resolution.

    holds must be True at low ground and False at high ground. The result is the middle of the last
    bracket, so it lies within half the resolution of the edge.
    """
    low = high = None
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
            probe = high - step
            if probe < -limit:
                raise MarginError(f"the write fails even with its ground at {probe:.3f} V")
            if holds(probe):
                low = probe
            else:
                high, step = probe, step * 2
    while high - low > resolution:
        middle = (low + high) / 2
        if holds(middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2


class MarginCircuit:
    """The margin deck in one ngspice session, with the cell's threshold shifts set by alter."""

    def __init__(self, session, devices, sigmas, vdd, end_s, max_step_s):
        self.session = session
        self.end_s = end_s
        self.tran = f"tran 20p {end_s:.6g} 0 {max_step_s:.6g}"
        self.devices = devices
        self.sigmas = np.asarray(sigmas)
        self.supply = vdd
        self.nominal = np.array([self.read(device.delvto) for device in devices])
        self.transients = 0

    def read(self, vector):
        text = self.session.command([f"print {vector}"])
        for line in text.splitlines():
            if line.strip().startswith(vector):
                return float(line.split("=")[1])
        raise MarginError(f"ngspice did not print {vector}")

    def set_supply(self, supply, assist):
        """Cell and write path supply and the assist; a reset re-reads the PWL levels and the .ic."""
        self.session.command([f"alterparam vc={supply}", f"alterparam assist={int(assist)}", "reset"])
        self.supply = supply
        self.nominal = np.array([self.read(device.delvto) for device in self.devices])

    def holds(self, shifts, ground):
        """True if the cell, shifted by the given sigmas, ends the access at 0 with the ground raised."""
        alters = [f"alter {device.delvto}={nominal + shift * sigma:.6g}"
                  for device, nominal, shift, sigma in zip(self.devices, self.nominal, shifts, self.sigmas)]
        end = f"{self.end_s:.6g}"
        found = self.session.measure(alters + [f"alter vg dc={ground:.6g}", self.tran,
                                               f"meas tran q_end find v(xcell0.q) at={end}",
                                               f"meas tran qb_end find v(xcell0.qb) at={end}"], ["q_end", "qb_end"])
        self.transients += 1
        return found["q_end"] < self.supply / 2 < found["qb_end"]

    def margin(self, shifts, guess=0.0, step=FIRST_STEP_V):
        return bisect_margin(lambda ground: self.holds(shifts, ground), guess, step=step)
