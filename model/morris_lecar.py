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

    def _clip(self, vmem):
        return min(max(vmem, self.levels[0]), self.levels[1])

    def derivatives(self, state, sodium_on, potassium_on):
        vmem, k_gate = state
        inside = self._clip(vmem)
        na_gate = 0.0 if sodium_on else float(self.activation(inside))
        current = (float(self.inputs(inside)) - self.potassium.current(k_gate, vmem)
                   + self.sodium.current(na_gate, vmem))
        tau = self.tau_on if potassium_on else self.tau_off
        target = self.vdd if potassium_on else 0.0
        k_slope = (target - k_gate) / tau
        return [(current + float(self.coupling(k_gate)) * k_slope) / float(self.capacitance(inside)), k_slope]

    def intervals(self, spikes=12, limit=50e-3):
        """Times between upper trips over a run of the given number of spikes, from rest at vmem = 0."""
        time, state = 0.0, np.array([0.0, 0.0])
        trips = []
        self.trace = []
        while len(trips) < spikes:
            # Charging up to the upper trip
            time, state = self._segment(time, state, False, False, rising=self.v_high, limit=limit)
            trips.append(time)
            time, state = self._hold(time, state, False, False, self.delay_on)
            state = self._kick(state, self.release_charge)

            # Spike and reset down to the lower trip
            time, state = self._segment(time, state, True, True, falling=self.v_low, limit=limit)
            time, state = self._hold(time, state, True, True, self.delay_off)
            state = self._kick(state, -self.release_charge)
        return np.diff(trips)

    def _kick(self, state, charge):
        return np.array([state[0] + charge / float(self.capacitance(self._clip(state[0]))), state[1]])

    def _hold(self, time, state, sodium_on, potassium_on, duration):
        if duration <= 0:
            return time, state
        result = solve_ivp(lambda _, y: self.derivatives(y, sodium_on, potassium_on),
                           (time, time + duration), state, method="LSODA", rtol=1e-6, atol=[1e-7, 1e-7])
        if not result.success:
            raise ModelError(result.message)
        self.trace.append(np.vstack([result.t, result.y]))
        return result.t[-1], result.y[:, -1]

    def _segment(self, time, state, sodium_on, potassium_on, rising=None, falling=None, limit=50e-3):
        level = rising if rising is not None else falling

        def crossing(_, y):
            return y[0] - level
        crossing.terminal = True
        crossing.direction = 1 if rising is not None else -1

        result = solve_ivp(lambda _, y: self.derivatives(y, sodium_on, potassium_on),
                           (time, time + limit), state, method="LSODA", events=crossing,
                           rtol=1e-6, atol=[1e-7, 1e-7], max_step=limit / 1000)
        if not result.success:
            raise ModelError(result.message)
        self.trace.append(np.vstack([result.t, result.y]))
        if len(result.t_events[0]) == 0:
            raise ModelError(f"vmem never crossed {level:.3f} V within {limit * 1e3:.0f} ms")
        return result.t_events[0][0], result.y_events[0][0]
