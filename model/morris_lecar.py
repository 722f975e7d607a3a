from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator

class ModelError(Exception):
    """A fit or an integration that gives no usable result."""


# BRANCH CURRENTS

class Branch:
    """A branch current tabulated against its gate and vmem from a DC block run.

    It is interpolated as asinh(I / 1 pA), which is near linear in the gate
    voltage below threshold and in the current above it, so a 10 mV grid
    holds it to about a percent.
    """

    SCALE = 1e-12  # A

    def __init__(self, gates, levels, currents):
        self._table = RegularGridInterpolator((gates, levels), np.arcsinh(currents / self.SCALE))
        self._low = np.array([gates[0], levels[0]])
        self._high = np.array([gates[-1], levels[-1]])

    def current(self, gate, vmem):
        point = np.clip([gate, vmem], self._low, self._high)
        return float(np.sinh(self._table(point)[0]) * self.SCALE)


# DEVICE NOISE

class MembraneNoise:
    """A seeded noise current with a given one-sided density, held over each sample step.

    White samples are shaped in frequency by the density taken from .noise,
    held at its end values outside the frequencies it was taken at.
    """

    def __init__(self, frequency, density, step, duration, seed):
        count = int(np.ceil(duration / step))
        white = np.random.default_rng(seed).standard_normal(count)
        bins = np.fft.rfftfreq(count, step)
        shape = np.interp(np.log(np.maximum(bins, frequency[0])), np.log(frequency), density)
        self.samples = np.fft.irfft(np.fft.rfft(white) * shape / np.sqrt(2 * step), n=count)
        self.step = step

    def __call__(self, time):
        index = int(time / self.step)
        if index >= len(self.samples):
            raise ModelError(f"the noise record ends at {len(self.samples) * self.step * 1e6:.0f} us")
        return self.samples[index]


# THE NEURON

@dataclass
class Neuron:
    """Fitted Morris-Lecar neuron at one corner and one tail.

    C(V) dV/dt = I_in(V) + I_Na(V_na, V) - I_K(V_k, V) + C_k(V_k) dV_k/dt
    tau_s dV_k/dt = s vdd - V_k

    Each switch of the Schmitt output also moves V by Q_r / C(V), down at
    the release and up at the trip, through the chain's capacitance to vmem.

    s is the Schmitt state: it goes to 1 once V rises through v_high and back
    to 0 once V falls through v_low, each after the chain's delay. The
    Schmitt output V_na, the sodium gate, follows the stage's rising transfer
    while s is 0 and is at vss while s is 1. I_in is the current with both
    branches off (V_na at vdd and V_k at vss), and each branch current is
    what its gate adds to that.
    """

    vdd: float
    v_high: float
    v_low: float
    delay_on: float
    tau_on: float
    delay_off: float
    tau_off: float
    potassium: Branch  # I_K against V_k and V, A out of vmem
    sodium: Branch  # I_Na against V_na and V, A into vmem
    activation: object  # Schmitt output against V below the upper trip
    capacitance: object  # C(V), F, held at its end values outside its levels
    inputs: PchipInterpolator  # I_syn(V) - I_leak(V), A into vmem
    coupling: object  # C_k(V_k), F from k_gate into vmem
    release_charge: float  # C taken out of vmem when the Schmitt output rises, given back when it falls
    levels: tuple = field(default=(-1.0, 2.0))  # V range of the fitted tables
    noise: object = None  # membrane noise current against time, A, with its sample step

    def _clip(self, vmem):
        return min(max(vmem, self.levels[0]), self.levels[1])

    def derivatives(self, time, state, spiking):
        vmem, k_gate = state
        inside = self._clip(vmem)
        na_gate = 0.0 if spiking else float(self.activation(inside))
        current = (float(self.inputs(inside)) - self.potassium.current(k_gate, vmem)
                   + self.sodium.current(na_gate, vmem))
        if self.noise is not None:
            current += self.noise(time)
        k_slope = ((self.vdd if spiking else 0.0) - k_gate) / (self.tau_on if spiking else self.tau_off)
        return [(current + float(self.coupling(k_gate)) * k_slope) / float(self.capacitance(inside)), k_slope]

    def trips(self, spikes, limit=50e-3):
        """Times of the first upper trips from rest at vmem = 0."""
        time, state = 0.0, np.array([0.0, 0.0])
        trips = []
        while True:
            # Charging up to the upper trip
            time, state = self._run(time, state, False, limit, rising=self.v_high)
            trips.append(time)
            if len(trips) == spikes:
                return np.array(trips)
            time, state = self._run(time, state, False, self.delay_on)
            state = self._kick(state, self.release_charge)

            # Spike and reset down to the lower trip
            time, state = self._run(time, state, True, limit, falling=self.v_low)
            time, state = self._run(time, state, True, self.delay_off)
            state = self._kick(state, -self.release_charge)

    def intervals(self, spikes=12):
        return np.diff(self.trips(spikes))

    def _kick(self, state, charge):
        return np.array([state[0] + charge / float(self.capacitance(self._clip(state[0]))), state[1]])

    def _run(self, time, state, spiking, duration, rising=None, falling=None):
        """Integrate for a duration, or until vmem crosses a level rising or falling within it."""
        if duration <= 0:
            return time, state
        events = None
        if rising is not None or falling is not None:
            level = rising if rising is not None else falling

            def events(_, y):
                return y[0] - level
            events.terminal = True
            events.direction = 1 if rising is not None else -1

        step = duration / 1000 if self.noise is None else min(duration / 1000, self.noise.step)
        result = solve_ivp(lambda t, y: self.derivatives(t, y, spiking), (time, time + duration), state,
                           method="LSODA", events=events, rtol=1e-6, atol=[1e-7, 1e-7], max_step=step)
        if not result.success:
            raise ModelError(result.message)
        if events is None:
            return result.t[-1], result.y[:, -1]
        if len(result.t_events[0]) == 0:
            raise ModelError(f"vmem never crossed {level:.3f} V within {duration * 1e3:.0f} ms")
        return result.t_events[0][0], result.y_events[0][0]
