"""Behavioural loop in ngspice."""
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import melbench  # noqa: E402

OSDI = ROOT / "build/model"

DEFAULTS = dict(
    fref=125e6,
    n=25,
    f0=None,
    v0=0.9,
    tuning=(110e6,),
    vmin=0.0,
    vmax=1.8,
    icp_up=200e-6,
    icp_dn=200e-6,
    r1=11e3,
    c1=45e-12,
    c2=1.1e-12,
    r3=5e3,
    c3=1e-12,
    treset=150e-12,
    preset=None,
    preset_c1=None,
    preset_vcp=None,
    hold_until=0.1e-6,
    step_at=0.5e-6,
    step=0.5e-9,
    stop=2.5e-6,
    reference_delay=2e-9,
    initial_error=0.0,
    vdd=1.8,
    max_step=50e-12,
)


class LoopRun(tuple):
    """Reference edges and errors, which unpack as a pair, with the run's details as attributes."""

    def __new__(cls, ref_edges, errors, **details):
        run = super().__new__(cls, (ref_edges, errors))
        run.__dict__.update(details)
        return run

    @property
    def ref_edges(self):
        return self[0]

    @property
    def errors(self):
        return self[1]


def compile_models():
    """Compile each Verilog-A model that has no up-to-date OSDI file under build/model."""
    OSDI.mkdir(parents=True, exist_ok=True)
    for source in sorted((ROOT / "model").glob("*.va")):
        target = OSDI / f"{source.stem}.osdi"
        if target.exists() and target.stat().st_mtime >= source.stat().st_mtime:
            continue
        if shutil.which("openvaf") is None:
            raise melbench.BenchError(f"openvaf is not installed, so {target.name} cannot be built")

        # Write beside the target and rename, so that parallel runs never load half a file
        partial = OSDI / f"{source.stem}.{os.getpid()}.osdi"
        result = subprocess.run(["openvaf", str(source), "-o", str(partial)], capture_output=True, text=True)
        if result.returncode != 0 or not partial.exists():
            partial.unlink(missing_ok=True)
            raise melbench.BenchError(f"openvaf failed on {source.name}: {result.stderr.strip()[-300:]}")
        partial.replace(target)


def settings(params=None):
    """Return the full parameter set, with the tuning polynomial, presets and divider phase."""
    values = dict(DEFAULTS)
    values.update(params or {})
    unknown = set(values) - set(DEFAULTS)
    if unknown:
        raise KeyError(f"unknown loop parameters: {sorted(unknown)}")

    # Fit measured tuning points about v0
    tuning = values["tuning"]
    if len(tuning) == 2 and np.ndim(tuning[0]) == 1:
        voltage, frequency = (np.asarray(part, dtype=float) for part in tuning)
        if voltage.size != frequency.size or voltage.size < 2:
            raise ValueError("tuning points need two or more voltage and frequency pairs")
        degree = min(3, voltage.size - 1)
        fit = np.polyfit(voltage - values["v0"], frequency, degree)[::-1]
        values["f0"] = float(fit[0])
        tuning = fit[1:]
        values["vmin"], values["vmax"] = float(voltage.min()), float(voltage.max())
    if values["f0"] is None:
        values["f0"] = values["n"] * values["fref"]
    tuning = tuple(float(k) for k in tuning)
    if len(tuning) > 5:
        raise ValueError("tuning takes at most five polynomial coefficients")
    values["tuning"] = tuning + (0.0,) * (5 - len(tuning))

    # Preset vctrl at the lock point unless given
    if values["preset"] is None:
        values["preset"] = lock_voltage(values)
    for key in ("preset_c1", "preset_vcp"):
        if values[key] is None:
            values[key] = values["preset"]

    # Start the divider so that its edges trail the reference by initial_error
    first = values["reference_delay"] + values["initial_error"]
    cycles = first * tuning_frequency(values, values["preset"]) / values["n"]
    values["phase0"] = float(np.ceil(cycles) - cycles)
    return values


def tuning_frequency(values, vctrl):
    """Return the oscillator frequency of the tuning polynomial at vctrl."""
    dv = np.clip(vctrl, values["vmin"], values["vmax"]) - values["v0"]
    return values["f0"] + sum(k * dv ** (power + 1) for power, k in enumerate(values["tuning"]))


def tuning_gain(values, vctrl):
    """Return the oscillator gain in Hz/V at vctrl."""
    dv = vctrl - values["v0"]
    return sum((power + 1) * k * dv ** power for power, k in enumerate(values["tuning"]))


def lock_voltage(values):
    """Return the vctrl at which the oscillator runs at N times the reference."""
    target = values["n"] * values["fref"]
    vctrl = values["v0"]
    for _ in range(50):
        gain = tuning_gain(values, vctrl)
        if gain <= 0:
            raise ValueError("tuning curve has no positive gain near v0")
        change = (target - tuning_frequency(values, vctrl)) / gain
        vctrl = float(np.clip(vctrl + change, values["vmin"], values["vmax"]))
        if abs(change) < 1e-9:
            return vctrl
    raise ValueError("no lock voltage on the tuning curve")


def reference_edges(values):
    """Return the ideal reference rising edges, delayed by the step after step_at."""
    period = 1 / values["fref"]
    count = int((values["stop"] - values["reference_delay"]) / period) + 1
    edges = values["reference_delay"] + period * np.arange(count)
    edges[edges > values["step_at"]] += values["step"]
    return edges[edges < values["stop"]]


def reference_source(values, edges, ramp=1e-12):
    """Return the PWL source of the reference, each ramp centred on its edge."""
    half = 0.5 / values["fref"]
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - ramp / 2, 0.0), (edge + ramp / 2, values["vdd"]),
                   (edge + half - ramp / 2, values["vdd"]), (edge + half + ramp / 2, 0.0)]
    body = "\n".join(f"+ {t:.12e} {v:g}" for t, v in points if t > 0 or v == 0)
    return f"vref ref 0 pwl(\n{body} )"


def deck(values):
    """Return the ngspice deck of the behavioural loop."""
    k1, k2, k3, k4, k5 = values["tuning"]
    vdd = values["vdd"]
    hold = values["hold_until"]
    lines = [
        "* melclk behavioural loop",
        f".include {ROOT / 'model/pfd_pump.spice'}",
        "",
        "* Reference with its phase step, and the pump hold",
        reference_source(values, reference_edges(values)),
        f"vhold hold 0 pwl(0 {vdd} {hold:.12e} {vdd} {hold + 1e-12:.12e} 0)",
        "",
        "* Detector, pump, filter and oscillator",
        f"xpump ref div vcp hold pfd_pump vdd_level={vdd} icp_up={values['icp_up']:.6e}"
        f" icp_dn={values['icp_dn']:.6e} treset={values['treset']:.6e}",
        "nfilter vcp vctrl vc1 0 filter",
        f".model filter lpf r1={values['r1']:.6e} c1={values['c1']:.6e} c2={values['c2']:.6e}"
        f" r3={values['r3']:.6e} c3={values['c3']:.6e}",
        f"+ vcp0={values['preset_vcp']:.9f} vc10={values['preset_c1']:.9f} vctrl0={values['preset']:.9f}",
        "noscillator vctrl div phase 0 oscillator",
        f".model oscillator vco f0={values['f0']:.9e} v0={values['v0']:.9f} k1={k1:.9e} k2={k2:.9e}"
        f" k3={k3:.9e} k4={k4:.9e} k5={k5:.9e}",
        f"+ vmin={values['vmin']:.6f} vmax={values['vmax']:.6f} n={int(values['n'])}"
        f" phase0={values['phase0']:.12f} vhigh={vdd}",
        "",
        ".options method=trap",
        f".tran 20p {values['stop']:.6e} 0 {values['max_step']:.6e}",
        ".control",
        f"pre_osdi {OSDI / 'vco.osdi'}",
        f"pre_osdi {OSDI / 'lpf.osdi'}",
        "set numdgt=15",
        "set wr_singlescale",
        "run",
        "wrdata loop.txt v(ref) v(phase) v(vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_loop(params, folder):
    """Run the behavioural loop and return the reference edges and the error of each cycle.

    The error is t_fb - t_ref, positive when the feedback edge lags.
    """
    values = settings(params)
    compile_models()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "loop.txt"
    output.unlink(missing_ok=True)

    # Simulate and time the run
    start = time.perf_counter()
    melbench.run(deck(values), folder, "loop")
    seconds = time.perf_counter() - start
    if not output.exists():
        raise melbench.BenchError(f"ngspice wrote no {output}")
    data = np.loadtxt(output, ndmin=2)
    if data.shape[1] != 4:
        raise melbench.BenchError(f"{output}: expected 4 columns, found {data.shape[1]}")
    data = data[np.concatenate(([True], np.diff(data[:, 0]) > 0))]
    sim_time, ref, phase, vctrl = data.T

    # Take edges from the reference waveform and from the divided phase
    ref_edges = measure.crossings(sim_time, ref, values["vdd"] / 2)
    fb_edges = whole_crossings(sim_time, phase / values["n"] + values["phase0"])
    errors = measure.phase_errors(ref_edges, fb_edges)
    return LoopRun(ref_edges, errors, fb_edges=fb_edges, time=sim_time, vctrl=vctrl,
                   seconds=seconds, values=values)


def whole_crossings(sim_time, divided):
    """Return the times at which a rising divided phase passes each whole number."""
    whole = np.floor(divided)
    index = np.nonzero(whole[1:] > whole[:-1])[0]
    target = whole[index + 1]
    t0, t1 = sim_time[index], sim_time[index + 1]
    p0, p1 = divided[index], divided[index + 1]
    return t0 + (target - p0) * (t1 - t0) / (p1 - p0)


def main():
    """Run the typical loop with its phase step and print its figures beside the linear model."""
    from model import linear

    folder = melbench.work_dir("model-step")
    print("model: running the behavioural loop at typical values", flush=True)
    run = run_loop({}, folder)
    response = linear.linear_response()
    index = int(np.searchsorted(run.ref_edges, DEFAULTS["step_at"]))
    errors = run.errors
    np.savetxt(folder / "errors.txt", np.column_stack([run.ref_edges, errors, response.errors[:errors.size]]),
               header="t_ref error linear")
    print(f"bandwidth_mhz = {response.bandwidth / 1e6:.3f}")
    print(f"phase_margin_deg = {response.phase_margin:.2f}")
    print(f"step_peak_ps = {errors[index:].min() * 1e12:.1f}")
    print(f"step_overshoot_ps = {errors[index:].max() * 1e12:.1f}")
    print(f"residual_ps = {measure.residual(errors) * 1e12:.2f}")
    print(f"settled = {int(measure.settled(errors))}")
    print(f"linear_agreement_pct = {measure.step_error_pct(errors, response.errors, DEFAULTS['step'], index):.2f}")
    print(f"run_seconds = {run.seconds:.1f}")


if __name__ == "__main__":
    main()
