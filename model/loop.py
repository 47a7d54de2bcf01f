"""Behavioural loop in ngspice."""
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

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
    control_cap=0.0,
    control_tau=0.0,
    control_leak=0.0,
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


def control_input(values):
    """Return the oscillator's control input lines and the node that the oscillator follows.

    The input is control_cap behind a resistor of time constant control_tau, and control_leak is a
    DC current drawn from vctrl. The leak sits on vctrl because the measured tuning curves already
    hold its drop in the input resistor.
    """
    lines = []
    node = "vctrl"
    if values["control_cap"] > 0:
        node = "vtune"
        lines += [f"rcontrol vctrl vtune {values['control_tau'] / values['control_cap']:.6e}",
                  f"ccontrol vtune 0 {values['control_cap']:.6e}"]
    if values["control_leak"] != 0:
        lines.append(f"ileak vctrl 0 dc {values['control_leak']:.6e}")
    return lines, node


def deck(values):
    """Return the ngspice deck of the behavioural loop."""
    k1, k2, k3, k4, k5 = values["tuning"]
    vdd = values["vdd"]
    hold = values["hold_until"]
    control, node = control_input(values)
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
        *control,
        f"noscillator {node} div phase 0 oscillator",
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


# Cold start with the control logic

COSIM = OSDI / "melclk_cosim.so"
COSIM_OUTPUTS = ("b0", "b1", "b2", "b3", "p0", "p1", "p2", "p3", "hold", "park", "sel0", "sel1", "en",
                 "win_clr", "lock", "started")
RECORDED = ("ref", "phase", "vctrl", "lock", "started", "hold", "park", "en", "b0", "b1", "b2", "b3",
            "p0", "p1", "p2", "p3", "sel0", "sel1")

COLD_DEFAULTS = dict(
    fref=125e6,
    n=25,
    bands=tuple(2.75e9 + 40e6 * np.arange(16)),
    fref_band=3.125e9,
    v0=0.9,
    tuning=(150e6, 0.0, 0.0),
    vmin=0.3,
    vmax=1.5,
    icp_up=200e-6,
    icp_dn=200e-6,
    r1=11e3,
    c1=45e-12,
    c2=1.1e-12,
    r3=5e3,
    c3=1e-12,
    treset=150e-12,
    window=0.55e-9,
    start_delay=0.3e-6,
    park_resistance=2.2e3,
    vdd=1.8,
    reference_delay=2e-9,
    start_phase=0.0,
    reset_release=50e-9,
    pclk_period=20e-9,
    stop=21e-6,
    max_step=100e-12,
    settle_tolerance=50e-12,
    drift=0.0,
    drift_start=16e-6,
    drift_time=20e-6,
    hold_after_lock=0.0,
    control_cap=0.0,
    control_tau=0.0,
    control_leak=0.0,
)

# Divider phase of the oscillator model before it starts, in periods of div
DIVIDER_PHASE = 0.75

# Band search of the logic: a window's edges pass the two-flop synchroniser and the edges register,
# so each window counts the edges that clk_ctrl sampled from 131 to 3 cycles before its decision
SEARCH_WINDOWS = 5
SEARCH_TARGET = 256
WINDOW_CYCLES = 128
SYNC_CYCLES = 3


class SearchReading(NamedTuple):
    opening: float
    phase: float
    counts: tuple
    bands: tuple


class ColdStart(NamedTuple):
    started: float
    lock: float
    settled: float
    band: int
    lock_held: bool
    ref_edges: np.ndarray
    errors: np.ndarray
    seconds: float
    vctrl_after_lock: tuple
    search: SearchReading


def build_cosim(rebuild=False):
    """Build the Verilator library of the control logic for d_cosim under build/model."""
    sources = [ROOT / "model/melclk_cosim.v"] + sorted((ROOT / "rtl").glob("*.sv"))
    if not (ROOT / "rtl/melclk_ctrl.sv").exists():
        raise melbench.BenchError("rtl/melclk_ctrl.sv is missing, so the logic cannot be co-simulated")
    newest = max(source.stat().st_mtime for source in sources)
    if not rebuild and COSIM.exists() and COSIM.stat().st_mtime >= newest:
        return COSIM
    work = OSDI / "cosim"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["ngspice", "vlnggen", "--", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module",
               "melclk_cosim"] + [str(source) for source in sources]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / "vlnggen.log").write_text(result.stdout + result.stderr)
    library = work / "melclk_cosim.so"
    if result.returncode != 0 or not library.exists():
        raise melbench.BenchError(f"vlnggen did not build the logic library, see {work / 'vlnggen.log'}")
    library.replace(COSIM)
    return COSIM


def cold_settings(params=None):
    """Return the cold-start parameters with the tuning padded to three coefficients."""
    values = dict(COLD_DEFAULTS)
    values.update(params or {})
    unknown = set(values) - set(COLD_DEFAULTS)
    if unknown:
        raise KeyError(f"unknown cold-start parameters: {sorted(unknown)}")
    bands = [float(f) for f in values["bands"]]
    if len(bands) != 16 or min(bands) <= 0:
        raise ValueError("the band map needs 16 positive frequencies")
    values["bands"] = tuple(bands)
    tuning = tuple(float(k) for k in values["tuning"])
    if not 1 <= len(tuning) <= 3:
        raise ValueError("tuning takes one to three polynomial coefficients")
    values["tuning"] = tuning + (0.0,) * (3 - len(tuning))
    if values["n"] not in (24, 25):
        raise ValueError("the logic accepts N = 24 or 25 only")
    if not 0 <= values["start_phase"] < 1:
        raise ValueError("start_phase is a fraction of a fb_div2 period, from 0 up to 1")
    values["phase0"] = DIVIDER_PHASE + 2 * values["start_phase"]
    return values


def start_phases(count):
    """Return count starting phases of the oscillator in fb_div2 periods, spread over one period.

    The search counts both edges of fb_div2, so a start half a period away rounds every count the
    same way. Every second phase is therefore moved by half a period, which leaves the phases
    spread over the whole period and distinct within each half.
    """
    return [(index / count + index % 2) / 2 for index in range(count)]


def cold_deck(values, library):
    """Return the deck of the behavioural loop with the logic co-simulated from reset."""
    vdd = values["vdd"]
    half = 0.5 / values["fref"]
    k1, k2, k3 = values["tuning"]
    bands = " ".join(f"fb{index}={f:.6e}" for index, f in enumerate(values["bands"]))
    outputs = " ".join(COSIM_OUTPUTS)
    analog = " ".join(f"{name}_a" for name in COSIM_OUTPUTS)
    control, node = control_input(values)
    lines = [
        "* melclk behavioural cold start",
        f".include {ROOT / 'model/pfd_pump.spice'}",
        "",
        "* Reference, bus clock and reset",
        f"vref ref 0 pulse(0 {vdd} {values['reference_delay']:.6e} 100p 100p {half - 100e-12:.6e} {2 * half:.6e})",
        f"vpclk pclk_a 0 pulse(0 {vdd} 3n 100p 100p {values['pclk_period'] / 2 - 100e-12:.6e}"
        f" {values['pclk_period']:.6e} 50)",
        f"vrst rst_a 0 pwl(0 0 {values['reset_release']:.6e} 0 {values['reset_release'] + 100e-12:.6e} {vdd})",
        "",
        "* Digital inputs of the logic",
        "ain [ref pclk_a rst_a div2] [refd pclk rst_n fb_div2] sense",
        f".model sense adc_bridge (in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        "aone one high",
        ".model high d_pullup (load=0)",
        f"a{'n25' if values['n'] == 25 else 'n24'} n25 {'high' if values['n'] == 25 else 'low'}",
        ".model low d_pulldown (load=0)",
        "ahalf one refd null null clk_ctrl clk_ctrlb toggle",
        ".model toggle d_tff (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12"
        " fall_delay=1e-12 ic=0)",
        "",
        "* Control logic",
        "* d_cosim connects the first node of a vector to its most significant bit, so both lists run",
        "* from the top bit down.",
        f"actrl [n25 rst_n pclk phase_wide fb_div2 clk_ctrl] [{' '.join(reversed(COSIM_OUTPUTS))}] ctrl",
        f".model ctrl d_cosim simulation=\"{library}\" delay=1e-12",
        f"aout [{outputs}] [{analog}] drive",
        f".model drive dac_bridge (out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)",
        "",
        "* Detector, pump and lock window",
        f"xpump ref div vcp hold_a win_clr phase_wide pfd_pump_window vdd_level={vdd}"
        f" icp_up={values['icp_up']:.6e} icp_dn={values['icp_dn']:.6e} treset={values['treset']:.6e}"
        f" window={values['window']:.6e}",
        "",
        "* Filter, started at 0 V and pulled to mid-rail while parked",
        "nfilter vcp vctrl vc1 0 filter",
        f".model filter lpf r1={values['r1']:.6e} c1={values['c1']:.6e} c2={values['c2']:.6e}"
        f" r3={values['r3']:.6e} c3={values['c3']:.6e} vcp0=0 vc10=0 vctrl0=0",
    ]
    for node in ("vcp", "vc1", "vctrl"):
        lines.append(f"bpark_{node} {node} 0 i=(v(park_a) > {vdd / 2} ? (v({node}) - {vdd / 2})"
                     f"/{values['park_resistance']:.6e} : 0)")
    lines += [
        "",
        "* Oscillator with its band code, enable and drift",
        f"vdrift drift 0 pwl(0 0 {values['drift_start']:.6e} 0 {values['drift_start'] + values['drift_time']:.6e}"
        f" {values['drift']:.6e})",
        *control,
        f"noscillator {node} b0_a b1_a b2_a b3_a en_a drift div div2 phase 0 oscillator",
        f".model oscillator vco_bands {bands}",
        f"+ fref_band={values['fref_band']:.6e} v0={values['v0']:.6f} k1={k1:.6e} k2={k2:.6e} k3={k3:.6e}",
        f"+ vmin={values['vmin']:.6f} vmax={values['vmax']:.6f} start_delay={values['start_delay']:.6e}"
        f" vth={vdd / 2} n={int(values['n'])} phase0={values['phase0']:.9f} vhigh={vdd} sharpness=1",
    ]

    # Stop once lock has been held for hold_after_lock, if it is set, else at stop
    recorded = recorded_vectors()
    stop_when, watched = [], []
    if values["hold_after_lock"] > 0:
        lines += [
            "",
            "* Time with lock high, 1 V a microsecond",
            f"bheld 0 held i=(v(lock_a) > {vdd / 2} ? 1e-6 : 0)",
            "cheld held 0 1p",
            "rheld held 0 1e12",
        ]
        stop_when = [f"stop when v(held) > {values['hold_after_lock'] * 1e6:.6g}"]
        watched = ["v(held)"]
    lines += [
        "",
        ".options method=trap",
        f".tran 0.5n {values['stop']:.6e} 0 {values['max_step']:.6e}",
        ".control",
        f"pre_osdi {OSDI / 'vco_bands.osdi'}",
        f"pre_osdi {OSDI / 'lpf.osdi'}",
        "set filetype=binary",
        "save " + " ".join(recorded + watched),
        *stop_when,
        "run",
        "write cold.raw " + " ".join(recorded),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def recorded_vectors():
    """Return the ngspice names of the recorded nodes, in the order of RECORDED."""
    return [f"v({name})" if name in ("ref", "phase", "vctrl") else f"v({name}_a)" for name in RECORDED]


def read_raw(path, names):
    """Read a real binary ngspice raw file and return its points as rows of time and the named vectors."""
    path = Path(path)
    if not path.exists():
        raise melbench.BenchError(f"missing simulation output {path}")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise melbench.BenchError(f"{path.name}: no binary section")
    header = content[:marker].decode(errors="replace").splitlines()
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise melbench.BenchError(f"{path.name}: not a real raw file")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = header.index("Variables:") + 1
        found = [header[start + index].split()[1] for index in range(count)]
    except (KeyError, ValueError, IndexError) as error:
        raise melbench.BenchError(f"{path.name}: garbled header") from error
    if found != ["time"] + list(names):
        raise melbench.BenchError(f"{path.name}: holds {', '.join(found)}, not time, {', '.join(names)}")
    data = content[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise melbench.BenchError(f"{path.name}: {len(data)} bytes of data, expected {8 * count * points}")
    return np.frombuffer(data, dtype="<f8").reshape(points, count)


def first_rise(sim_time, value, level):
    """Return the first time value rises through level, or None."""
    edges = measure.crossings(sim_time, value, level)
    return float(edges[0]) if edges.size else None


def settle_time(ref_edges, errors, tolerance, minimum=20):
    """Return the reference edge after which every error stays within tolerance, or None."""
    errors = measure.series(errors, "errors")
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    first = outside[-1] + 1 if outside.size else 0
    if errors.size - first < minimum:
        return None
    return float(ref_edges[first])


def search_reading(sim_time, divided, codes, ref_edges):
    """Return the first count window's opening, the fb_div2 phase there and every window's count.

    divided is the oscillator phase in div periods, so fb_div2 rises at its even whole numbers and
    falls at its odd ones, and the search counts both. codes is the band code of each time point.
    The phase is in degrees of fb_div2 from its rising edge, at the clk_ctrl edge that opens the
    window. The counts are checked against the band that the logic chose after each window.
    """
    sim_time, divided = measure.waveform(sim_time, divided, "divided phase")
    codes = measure.series(codes, "band codes", sim_time.size)
    if codes.size != sim_time.size or np.any((codes < 0) | (codes > 15) | (codes != np.round(codes))):
        raise measure.MeasureError("band codes must be whole numbers 0 to 15, one per time point")
    clock = measure.edge_times(ref_edges, "reference edges")[0::2]
    if clock.size < 2:
        raise measure.MeasureError("too few reference edges to time the search")
    period = float(np.median(np.diff(clock)))

    # Put each band change on the clk_ctrl edge that made it
    changes = np.nonzero(np.diff(codes))[0] + 1
    decisions, bands = [], []
    for index in changes:
        edge = clock[max(np.searchsorted(clock, sim_time[index]) - 1, 0)]
        if not 0 <= sim_time[index] - edge < 0.1 * period:
            raise measure.MeasureError(f"band change at {sim_time[index] * 1e9:.3f} ns is not on a clk_ctrl edge")
        if decisions and edge == decisions[-1]:
            bands[-1] = int(codes[index])
        else:
            decisions.append(float(edge))
            bands.append(int(codes[index]))
    if len(decisions) < SEARCH_WINDOWS or bands[0] != 8:
        raise measure.MeasureError(f"the search made {len(decisions)} band changes, from band "
                                   f"{bands[0] if bands else 'none'}; it needs {SEARCH_WINDOWS} from band 8")

    # Take the windows between the start and each decision, the last of which may keep the band
    spacing = decisions[1] - decisions[0]
    schedule = decisions[0] + spacing * np.arange(SEARCH_WINDOWS + 1)
    if spacing < (WINDOW_CYCLES + SYNC_CYCLES) * period or \
            np.any(np.abs(np.array(decisions[:SEARCH_WINDOWS]) - schedule[:SEARCH_WINDOWS]) > 0.1 * period):
        raise measure.MeasureError("the search windows do not follow one another at equal spacing")
    if sim_time[-1] < schedule[-1] + 0.5 * period:
        raise measure.MeasureError("the run ends before the last search window")
    bands = bands[:SEARCH_WINDOWS] + [int(codes[np.searchsorted(sim_time, schedule[-1] + 0.5 * period)])]

    # Count both edges of fb_div2 in each window
    # The bridges see an edge only at the first time point after it, and fb_div2 passes one gate
    # fewer than clk_ctrl, so an edge seen at the same point as the clk_ctrl edge is sampled by it.
    closes = schedule[1:] - SYNC_CYCLES * period
    opens = closes - WINDOW_CYCLES * period
    if opens[0] < sim_time[0]:
        raise measure.MeasureError("the first count window opens before the record")
    seen = np.searchsorted(sim_time, np.concatenate((opens, closes)))
    turns = np.floor(divided[seen])
    counts = tuple(int(count) for count in turns[SEARCH_WINDOWS:] - turns[:SEARCH_WINDOWS])
    phase = float(np.mod(np.interp(opens[0], sim_time, divided), 2) * 180)

    # Check each count against the logic's choice
    errors = [count - SEARCH_TARGET for count in counts]
    for window, bit in enumerate((3, 2, 1)):
        if bool(bands[window + 1] >> bit & 1) != (counts[window] < SEARCH_TARGET):
            raise measure.MeasureError(f"window {window + 1} counts {counts[window]} on band {bands[window]}, "
                                       f"but the logic chose band {bands[window + 1]}")
    trial = bands[3]
    neighbour = trial + 1 if counts[3] < SEARCH_TARGET and trial != 15 else trial - 1
    kept = bands[4] if abs(errors[4]) < abs(errors[3]) else trial
    if bands[4] != neighbour or bands[5] != kept:
        raise measure.MeasureError(f"windows 4 and 5 count {counts[3]} on band {trial} and {counts[4]} on band "
                                   f"{bands[4]}, but the logic chose bands {bands[4]} and {bands[5]}")
    return SearchReading(float(opens[0]), phase, counts, tuple(bands[:SEARCH_WINDOWS]))


def run_cold_start(params, folder):
    """Run a cold start with the logic and return when it started, locked and settled."""
    values = cold_settings(params)
    compile_models()
    library = build_cosim()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "cold.raw"
    output.unlink(missing_ok=True)

    # Simulate and read every recorded node
    start = time.perf_counter()
    melbench.run(cold_deck(values, library), folder, "cold")
    seconds = time.perf_counter() - start
    if not output.exists():
        raise melbench.BenchError(f"ngspice wrote no {output}")
    data = read_raw(output, recorded_vectors())
    data = data[np.concatenate(([True], np.diff(data[:, 0]) > 0))]
    sim_time = data[:, 0]
    trace = {name: data[:, index + 1] for index, name in enumerate(RECORDED)}
    level = values["vdd"] / 2

    # Check the divider program and the pump setting that the logic drives
    final = {name: int(trace[name][-1] > level) for name in RECORDED[4:]}
    program = final["p0"] + 2 * final["p1"] + 4 * final["p2"] + 8 * final["p3"]
    if program != values["n"] - 16:
        raise melbench.BenchError(f"the logic drives divider program {program}, not {values['n'] - 16}")
    if final["sel0"] + 2 * final["sel1"] != 2:
        raise melbench.BenchError("the logic does not drive the reset pump setting 2")

    # Time the start, lock and settling of the phase error
    started = first_rise(sim_time, trace["started"], level)
    if started is None:
        raise melbench.BenchError("the register writes never completed")
    lock = first_rise(sim_time, trace["lock"], level)
    ref_edges = measure.crossings(sim_time, trace["ref"], level)
    divided = trace["phase"] / values["n"] + values["phase0"]
    fb_edges = whole_crossings(sim_time, divided)
    errors = measure.phase_errors(ref_edges, fb_edges) if fb_edges.size > 1 else np.full(ref_edges.size, np.inf)
    settled = settle_time(ref_edges, errors, values["settle_tolerance"])
    band = final["b0"] + 2 * final["b1"] + 4 * final["b2"] + 8 * final["b3"]
    lock_held = lock is not None and bool(np.all(trace["lock"][sim_time > lock + 1e-9] > level))
    after = trace["vctrl"][sim_time > lock] if lock is not None else trace["vctrl"][-1:]
    vctrl_after_lock = (float(after.min()), float(after.max()), float(after[-1]))
    codes = sum((trace[f"b{bit}"] > level).astype(int) << bit for bit in range(4))
    search = search_reading(sim_time, divided, codes, ref_edges)
    return ColdStart(started, lock, settled, band, lock_held, ref_edges, errors, seconds, vctrl_after_lock,
                     search)
