import numpy as np
from scipy.interpolate import PchipInterpolator

from morris_lecar import Branch, ModelError


def grid(table, rows, columns):
    """A DC table swept over columns (inner) and rows (outer), as 2D arrays."""
    inner = np.unique(np.round(table[columns], 6))
    count = len(inner)
    if count < 2 or len(table[columns]) % count:
        raise ModelError(f"the {columns} sweep does not fill a grid")
    return {name: values.reshape(-1, count) for name, values in table.items()}


# BRANCHES

def branch(table, gate_name, off_level, sign):
    """What a branch's gate adds to the current into vmem, over the gate and vmem grid of a DC run.

    The row with the gate nearest off_level is taken as the branch off.
    """
    data = grid(table, gate_name, "vmem")
    gates, levels = data[gate_name][:, 0], data["vmem"][0]
    if np.any(np.diff(gates) <= 0) or np.any(np.diff(levels) <= 0):
        raise ModelError(f"the {gate_name} and vmem sweeps do not rise")
    off = np.argmin(np.abs(gates - off_level))
    return Branch(gates, levels, sign * (data["current"] - data["current"][off]))


def potassium(table):
    return branch(table, "k_gate", 0.0, -1)


def sodium(table, vdd):
    return branch(table, "na_gate", vdd, 1)


def curve(vmem, current):
    """A DC curve against vmem as a monotone cubic interpolant."""
    order = np.argsort(vmem)
    return PchipInterpolator(vmem[order], current[order], extrapolate=True)


# CHAIN

def crossings(time, signal, level):
    """Times where signal crosses level, rising and falling, by linear interpolation."""
    above = signal >= level
    steps = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - signal[steps]) / (signal[steps + 1] - signal[steps])
    times = time[steps] + fraction * (time[steps + 1] - time[steps])
    return times[above[steps + 1]], times[~above[steps + 1]]


def chain(data, vdd):
    """Trips from the slow ramps, then the chain's delays and the potassium gate's time constants.

    The deck ramps vmem up and down slowly, up again at about the slope of
    the nominal tail, and down in 50 ns as in the reset.
    """
    time, vmem, na_gate, k_gate = data["time"], data["vmem"], data["na_gate"], data["k_gate"]
    na_rise, na_fall = crossings(time, na_gate, vdd / 2)
    if len(na_fall) != 2 or len(na_rise) != 2:
        raise ModelError(f"the Schmitt stage switched {len(na_fall)} and {len(na_rise)} times, 2 and 2 expected")
    v_high = float(np.interp(na_fall[0], time, vmem))
    v_low = float(np.interp(na_rise[0], time, vmem))
    if not 0 < v_low < v_high < vdd:
        raise ModelError(f"trips out of order: {v_low:.3f} V and {v_high:.3f} V")

    # First rise, up to the trip: the Schmitt output as the sodium gate
    rising = (time < na_fall[0]) & (np.gradient(vmem, time) > 0)
    levels, index = np.unique(vmem[rising], return_index=True)
    activation = PchipInterpolator(levels, na_gate[rising][index], extrapolate=True)

    # Second rise: from vmem at the upper trip to the Schmitt output at half rail
    second = time > na_rise[0]
    trip_time = crossings(time[second], vmem[second], v_high)[0][0]
    delay_on = na_fall[1] - trip_time
    _, tau_on = _response(time, k_gate, na_fall[1], 0.1, 0.9, rising=True, vdd=vdd)

    # Fast fall: from vmem at the lower trip to the start of the potassium gate's decay
    last = time > na_fall[1]
    release_time = crossings(time[last], vmem[last], v_low)[1][0]
    delay_off, tau_off = _response(time, k_gate, release_time, 0.9, 0.5, rising=False, vdd=vdd)
    if delay_on < 0:
        raise ModelError("the Schmitt stage switched before vmem reached its upper trip")
    return v_high, v_low, float(delay_on), tau_on, delay_off, tau_off, activation


def _response(time, k_gate, start, first, second, rising, vdd):
    """Delay and time constant of a first-order step from start, from the times of two fractions of vdd.

    The second fraction's first crossing is taken, and the first fraction's
    last crossing before it, so a glitch at the step is passed over.
    """
    # k_gate may start to move before the Schmitt output reaches half rail
    after = time > start - 2e-6
    crossed = []
    for fraction in (second, first):
        up, down = crossings(time[after], k_gate[after], fraction * vdd)
        found = up if rising else down
        if crossed:
            found = found[found <= crossed[0]]
        if len(found) == 0:
            raise ModelError(f"k_gate never passed {fraction:.0%} of the rail after the trip")
        crossed.append(found[-1] if crossed else found[0])
    later, earlier = crossed
    remaining = [(1 - first), (1 - second)] if rising else [first, second]
    tau = (later - earlier) / np.log(remaining[0] / remaining[1])
    if tau <= 0:
        raise ModelError("the potassium gate moved the wrong way")
    delay = earlier - start + tau * np.log(remaining[0])
    return float(max(delay, 0.0)), float(tau)


# CAPACITANCES

def membrane(rows, vdd, least=3):
    """C(V) from the levels where the chain's operating point is the one it has while vmem charges.

    Between the trips the operating point may be the tripped one, whose
    capacitance is not the membrane's while it charges. Those levels are
    left out and C is held at the last level kept.
    """
    resting = rows[rows[:, 2] > vdd / 2]
    if len(resting) < least or not np.array_equal(resting, rows[:len(resting)]):
        raise ModelError(f"the chain rests at {len(resting)} of {len(rows)} capacitance levels, "
                         f"the lowest {least} at least are needed")
    return levels_curve(resting[:, :2], "membrane capacitance")


def levels_curve(rows, what):
    """A capacitance against the level it was taken at, from rows of level and value, held at its ends."""
    if np.any(rows[:, 1] <= 0) or np.any(np.diff(rows[:, 0]) <= 0):
        raise ModelError(f"{what}: levels out of order or a value that is not positive")
    levels, values = rows[:, 0].copy(), rows[:, 1].copy()
    return lambda level: np.interp(level, levels, values)
