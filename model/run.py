#!/usr/bin/env python3
import dataclasses
import sys

import numpy as np

import fit
import simulate
from morris_lecar import MembraneNoise, ModelError, Neuron

TAILS = {"50khz": "tail_50khz", "100khz": "tail_nominal", "150khz": "tail_150khz"}
SPIKES = 12
SETTLING = 2  # intervals dropped before the statistics
JITTER_INTERVALS = 20
NOISE_STEP = 50e-9  # s, samples of the noise current, 10 MHz wide
NOISE_SEED = 1


def worst_error_pct(model, transistors):
    """Largest error of the model's mean intervals against the transistors', in percent of the transistors'."""
    if set(model) != set(transistors) or not model:
        raise ModelError("the model and the transistors were run at different tails")
    errors = {tail: abs(model[tail] / transistors[tail] - 1) * 100 for tail in model}
    return max(errors.values()), errors


def statistics(intervals):
    """Mean interval and standard deviation over mean after the settling intervals."""
    steady = np.asarray(intervals)[SETTLING:]
    if len(steady) < 2 or np.any(steady <= 0):
        raise ModelError(f"{len(steady)} steady intervals, at least 2 are needed")
    return float(steady.mean()), float(steady.std(ddof=1) / steady.mean())


def fitted_neuron(corner):
    """The corner's block runs and fits, as a function from a tail's name to its neuron."""
    potassium_table, sodium_table = simulate.branches(corner)
    potassium = fit.potassium(potassium_table)
    sodium = fit.sodium(sodium_table, corner.vdd)
    v_high, v_low, delay_on, tau_on, delay_off, tau_off, activation = fit.chain(simulate.chain(corner), corner.vdd)

    # Membrane capacitance up to just under the upper trip, where the chain's gain sets in
    levels = np.linspace(-0.05, 0.97 * v_high, 8)
    capacitance_rows = simulate.capacitance(corner, levels)
    capacitance = fit.membrane(capacitance_rows, corner.vdd)
    coupling_rows, release = simulate.coupling(corner, np.linspace(0, corner.vdd, 9))
    coupling = fit.levels_curve(coupling_rows, "potassium gate coupling")

    figures = {
        "v_high_mv": v_high * 1e3,
        "v_low_mv": v_low * 1e3,
        "delay_on_ns": delay_on * 1e9,
        "tau_on_ns": tau_on * 1e9,
        "delay_off_ns": delay_off * 1e9,
        "tau_off_ns": tau_off * 1e9,
        "c_vmem_ff": float(np.mean(capacitance(np.linspace(0, v_high, 50)))) * 1e15,
        "c_k_ff": float(np.mean(coupling_rows[:, 1])) * 1e15,
        "release_fc": -release * 1e15,
        "i_k_on_ua": potassium.current(corner.vdd, v_high) * 1e6,
        "i_na_on_na": sodium.current(0.0, v_high / 2) * 1e9,
    }

    def neuron(tail):
        inputs = simulate.inputs(corner, tail)
        figures[f"i_in_na_{tail}"] = float(np.interp(v_high / 2, inputs["vmem"], inputs["current"])) * 1e9
        return Neuron(vdd=corner.vdd, v_high=v_high, v_low=v_low, delay_on=delay_on, tau_on=tau_on,
                      delay_off=delay_off, tau_off=tau_off, potassium=potassium, sodium=sodium,
                      activation=activation, capacitance=capacitance,
                      inputs=fit.curve(inputs["vmem"], inputs["current"]), coupling=coupling,
                      release_charge=-release, levels=(inputs["vmem"].min(), inputs["vmem"].max()))

    resting = capacitance_rows[capacitance_rows[:, 2] > corner.vdd / 2]
    return neuron, figures, float(resting[-1, 0])


def noise_jitter(corner, neuron, level, figures):
    """Interval jitter of the neuron with the membrane noise current that .noise gives at level."""
    spectrum, (body, head, total) = simulate.noise(corner, level)
    figures["noise_level_mv"] = level * 1e3
    figures["noise_density_fa"] = float(np.interp(1e5, spectrum["frequency"], spectrum["current_density"])) * 1e15
    figures["kgate_noise_uv"] = total * 1e6
    figures["resistor_noise_uv"] = float(np.hypot(body, head)) * 1e6

    spikes = SETTLING + JITTER_INTERVALS + 1
    mean, _ = statistics(neuron.intervals(spikes))
    noise = MembraneNoise(spectrum["frequency"], spectrum["current_density"], NOISE_STEP,
                          1.5 * (spikes + 1) * mean, NOISE_SEED)
    _, spread = statistics(dataclasses.replace(neuron, noise=noise).intervals(spikes))
    return spread * 100


def main():
    try:
        corner = simulate.Corner()
        neuron, figures, noise_level = fitted_neuron(corner)
        model, transistors = {}, {}
        for label, tail in TAILS.items():
            fitted = neuron(tail)
            mean, spread = statistics(fitted.intervals(SPIKES))
            if label == "100khz":
                figures["noise_jitter_pct"] = noise_jitter(corner, fitted, noise_level, figures)
            model[label] = mean
            transistors[label] = simulate.macro(corner, tail)
            figures[f"model_interval_us_{label}"] = mean * 1e6
            figures[f"model_spread_pct_{label}"] = spread * 100
            figures[f"macro_interval_us_{label}"] = transistors[label] * 1e6
        worst, errors = worst_error_pct(model, transistors)
    except (simulate.SimulationError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for label, error in errors.items():
        figures[f"error_pct_{label}"] = error
    figures["interval_error_pct"] = worst
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
