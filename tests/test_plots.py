import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

VDD = 0.40
VDD_IO = 1.8


def write_table(path, names, columns):
    lines = [" " + " ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_sweep_step(folder, step, period, tail):
    """Square spikes of the given period, each with one output pulse; spike k rises at (k + 1) * period."""
    time = np.unique(np.concatenate([np.arange(1, 13) * period + offset for offset in (0, 1e-9, 100e-9, 101e-9)]
                                    + [[0.0, 13 * period]]))
    high = np.zeros_like(time)
    for start in np.arange(1, 13) * period:
        high[(time >= start + 1e-9) & (time <= start + 100e-9)] = 1.0
    write_table(folder / f"sweep_{step}.dat", ["time", "spike", "spike_out", "itail"],
                [time, high * VDD, high * VDD_IO, np.full_like(time, tail)])


def runs(tmp_path):
    sweep = tmp_path / "spec" / "sweep" / "tt_vdd_0.4"
    synapse = tmp_path / "spec" / "synapse" / "tt_vdd_0.4"
    for folder in (sweep, synapse):
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run\n.param vdd={VDD}\n.param vdd_io={VDD_IO}\n")
    for step in range(plots.SWEEP_STEPS):
        write_sweep_step(sweep, step, 50e-6 / (step + 1), 2e-9 * (step + 1))
    sweep_volts = np.linspace(0, VDD, 5)
    write_table(synapse / "synapse.dat", ["v-sweep", "difference", "i_out"],
                [sweep_volts, sweep_volts - VDD / 2, -np.tanh(sweep_volts - VDD / 2) * 1e-8])
    return sweep, synapse


def test_rate_against_tail_is_counted_by_the_sweep_rules(tmp_path):
    sweep, _ = runs(tmp_path)
    tails, rates = plots.sweep_curve(VDD, VDD_IO, sweep)
    # Step k fires every 50 us / (k + 1), so at 20 (k + 1) kHz, on a tail of 2 (k + 1) nA
    assert np.allclose(tails, 2 * np.arange(1, 11), rtol=1e-6)
    assert np.allclose(rates, 20 * np.arange(1, 11), rtol=1e-6)


def test_plots_are_drawn_and_a_missing_run_fails(tmp_path):
    _, synapse = runs(tmp_path)
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main([str(tmp_path), "--out", str(out)]) == 0
    assert (out / "rate_vs_tail.png").stat().st_size > 0 and (out / "synapse.png").stat().st_size > 0

    (synapse / "synapse.dat").unlink()
    assert plots.main([str(tmp_path), "--out", str(out)]) == 2
