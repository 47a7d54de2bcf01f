"""Random jitter estimate"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import melbench  # noqa: E402
from model import linear, loop  # noqa: E402

BAND = (10e3, 40e6)
REFERENCE_FLOOR_DBC = -150.0
BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# Oscillator kicks and bias points
# Twelve kicks spaced by a golden-ratio fraction of a cycle spread over the whole cycle, enough for a
# three-harmonic fit with five samples to spare.
KICKS = 12
KICK_CHARGE = 10e-15
KICK_WIDTH = 4e-12
KICK_SPACING_CYCLES = 8.618
KICK_START = 160e-9
KICK_SETTLE = 1.0e-9
COARSE_STEP = 20e-12
POINTS_PER_CYCLE = 200
# The kick step is set for a carrier this much above the expected one
CARRIER_MARGIN = 1.03
# The tank starts from its operating point with en high, pushed by a differential pulse of about 0.1 pC.
# Its swing is then within 0.1% of its final value from 60 ns on at tt, where a start through en took
# about 160 ns, so the kicks can begin at 160 ns instead of 320 ns.
START_PULSE = "pulse(0 1m 0 10p 10p 80p 1)"

# Control input steps after the kicks: size, delay after the last kick and span either side. A second
# step at a lower vctrl follows a move there and its settling; its DC current is read over CONTROL_QUIET.
CONTROL_STEP = 50e-3
CONTROL_DELAY = 10e-9
CONTROL_SPAN = 100e-9
CONTROL_MOVE_SETTLE = 250e-9
CONTROL_QUIET = 30e-9
CONTROL_TAUS = np.geomspace(0.5e-9, 60e-9, 400)
BIAS_POINTS = 12
HARMONICS = 3
NOMINAL_FREQUENCY = 3.06e9

# Divider stages between the buffer and the detector, and detector inputs
DIVIDER_STAGES = 4
DETECTOR_INPUTS = 2

ESTIMATE_NOTE = ("an estimate from simulated sensitivities and device noise (impulse sensitivity from "
                 "charge kicks, .noise at frozen bias points); it is not the jitter of a noiseless run")

OUTPUT_LOAD = ("xload clk_out vss vss vdd vdd clk_out_load sky130_fd_sc_hd__clkbuf_16\n"
               "cload clk_out vss 100f\n")
DIVIDER_LOAD = "xfirst clkd vdd vdd first_out first_mod vdd vss div23_tspc\ncw_clkd clkd vss 10f\n"

# The oscillator decks load the buffer with capacitors, because its own loads barely reach
# the tank and they double the transient's cost.
BUFFER_LOAD_ESTIMATE = "cload clk_out vss 105f\ncw_clkd clkd vss 16f\n"


class JitterError(ValueError):
    """An input from which the jitter estimate cannot be made."""


def run_folder(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# Loop transfer functions

def loop_gain(values, freq):
    """Return the open-loop gain G(f) of the linear loop."""
    return linear.open_loop(values, measure.series(freq, "frequency"))


def closed_loop(values, freq):
    """Return G/(1+G), the low-pass from the reference (in divided phase) to the output over N."""
    gain = loop_gain(values, freq)
    return gain / (1 + gain)


def error_transfer(values, freq):
    """Return 1/(1+G), the high-pass from the oscillator's own phase to the output."""
    return 1 / (1 + loop_gain(values, freq))


# Filter noise by hand

def filter_noise(freq, r1, c1, c2, r3, c3, temperature):
    """Return the vctrl noise of R1 and R3 in V^2/Hz with the pump output open, by nodal analysis."""
    freq = measure.series(freq, "frequency")
    elements = [measure.scalar(value, name) for value, name in
                ((r1, "r1"), (c1, "c1"), (c2, "c2"), (r3, "r3"), (c3, "c3"))]
    if min(elements) <= 0:
        raise JitterError("filter elements must be positive")
    r1, c1, c2, r3, c3 = elements
    kelvin = measure.scalar(temperature, "temperature") + CELSIUS

    # Solve nodes vcp, vc1, vctrl for a unit noise current across each resistor
    result = {"r1": np.empty(freq.size), "r3": np.empty(freq.size)}
    for index, f in enumerate(freq):
        s = 2j * np.pi * f
        nodes = np.array([[s * c2 + 1 / r1 + 1 / r3, -1 / r1, -1 / r3],
                          [-1 / r1, 1 / r1 + s * c1, 0],
                          [-1 / r3, 0, 1 / r3 + s * c3]])
        for name, resistor, other in (("r1", r1, 1), ("r3", r3, 2)):
            source = np.zeros(3, dtype=complex)
            source[0], source[other] = 1, -1
            transfer = np.linalg.solve(nodes, source)[2]
            result[name][index] = 4 * BOLTZMANN * kelvin / resistor * abs(transfer) ** 2
    return result


# Phase noise helpers

def sampled_edge_noise(sigma, rate, carrier):
    """Return the white one-sided phase noise (rad^2/Hz) of edges at rate with rms jitter sigma."""
    sigma = measure.scalar(sigma, "edge jitter")
    if sigma < 0 or rate <= 0 or carrier <= 0:
        raise JitterError("edge jitter, rate and carrier must be positive")
    return 2 * (2 * np.pi * carrier * sigma) ** 2 / rate


def integrated_jitter(freq, phase_noise, carrier, band=BAND):
    """Return the rms jitter in seconds of a one-sided phase noise S_phi (rad^2/Hz) over band."""
    freq = measure.series(freq, "frequency", 2)
    phase_noise = measure.series(phase_noise, "phase noise", 2)
    if freq.shape != phase_noise.shape:
        raise JitterError("frequency and phase noise differ in length")
    if np.any(np.diff(freq) <= 0) or np.any(phase_noise < 0):
        raise JitterError("frequency must increase and phase noise must not be negative")
    if freq[0] > band[0] * 1.0001 or freq[-1] < band[1] * 0.9999:
        raise JitterError("phase noise does not cover the integration band")

    # Integrate on a dense log grid, interpolating log S against log f
    grid = np.geomspace(band[0], band[1], 2000)
    floor = np.maximum(phase_noise, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(floor)))
    variance = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(np.sqrt(variance) / (2 * np.pi * measure.scalar(carrier, "carrier")))


# Impulse sensitivity from charge kicks

def kick_times(start, count=KICKS, frequency=NOMINAL_FREQUENCY):
    """Return the kick times, spaced by a non-integer number of cycles so their phases spread."""
    return start + np.arange(count) * KICK_SPACING_CYCLES / frequency


def kick_source(times, charge, width=KICK_WIDTH):
    """Return a PWL current of triangular pulses of alternating sign, each carrying charge."""
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for index, moment in enumerate(times):
        sign = 1 if index % 2 == 0 else -1
        points += [(moment, 0.0), (moment + width / 2, sign * peak), (moment + width, 0.0)]
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def isf_samples(time, differential, times, charges, settle=KICK_SETTLE):
    """Return kick phases (cycles, from the rising zero crossing) and sensitivities in rad/C.

    Each kick's phase shift is the offset between straight-line fits of the zero crossings
    just before it and after the amplitude has settled, taken at the first crossing after it.
    """
    edges = measure.crossings(time, differential, 0.0)
    times = measure.edge_times(times, "kick times")
    charges = measure.series(charges, "kick charges", times.size)
    if charges.size != times.size or np.any(charges == 0):
        raise JitterError("every kick needs a non-zero charge")
    bounds = np.append(times, times[-1] + (times[-1] - times[0]) / max(times.size - 1, 1))
    phases, sensitivity = [], []
    for index, moment in enumerate(times):
        period = np.median(np.diff(edges[(edges > moment - 3e-9) & (edges < moment)]))
        previous = bounds[index - 1] + settle if index else moment - 1.5e-9
        before = np.nonzero((edges > previous) & (edges < moment - 0.1 * period))[0]
        after = np.nonzero((edges > moment + settle) & (edges < bounds[index + 1]))[0]
        if before.size < 3 or after.size < 3:
            raise JitterError(f"kick {index}: too few crossings around it to fit")
        first = np.searchsorted(edges, moment)
        early = np.polyval(np.polyfit(before, edges[before], 1), first)
        late = np.polyval(np.polyfit(after, edges[after], 1), first)
        phases.append(((moment - edges[first - 1]) / period) % 1.0)
        sensitivity.append(-2 * np.pi * (late - early) / period / charges[index])
    return np.array(phases), np.array(sensitivity)


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Return the coefficients of a Fourier series in phase (cycles), dc first, then cos, sin pairs."""
    phases = measure.series(phases, "phases", 2 * harmonics + 2)
    values = measure.series(values, "values", phases.size)
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * phases), np.sin(2 * np.pi * k * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    """Return the Fourier series at the given phases."""
    phases = np.asarray(phases, dtype=float)
    result = np.full(phases.shape, coefficients[0])
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * k - 1] * np.cos(2 * np.pi * k * phases)
        result += coefficients[2 * k] * np.sin(2 * np.pi * k * phases)
    return result


def oscillator_phase_noise(freq, sensitivity, thermal, low_frequency):
    """Return the oscillator's free-running S_phi (rad^2/Hz) from its bias points.

    sensitivity holds the impulse sensitivity (rad/C) at each bias point, thermal the
    differential noise current (A^2/Hz) at the carrier and low_frequency the same at each
    offset (points by rows). Noise above the white level at the top offset is taken as
    flicker and added point by point, which ignores any cancellation over the cycle.
    """
    freq = measure.series(freq, "frequency")
    weight = measure.series(sensitivity, "sensitivity") ** 2
    thermal = measure.series(thermal, "thermal noise", weight.size)
    low = np.asarray(low_frequency, dtype=float)
    if thermal.size != weight.size or low.shape != (weight.size, freq.size) or not np.all(np.isfinite(low)):
        raise JitterError("noise must have one row per bias point and one column per offset")
    white = np.mean(weight * thermal)
    excess = np.mean(weight[:, None] * np.clip(low - low[:, -1:], 0, None), axis=0)
    return white / (2 * np.pi * freq) ** 2, excess / (2 * np.pi * freq) ** 2


# Budget

def budget(values, freq, sources):
    """Return each term's output phase noise S_phi (rad^2/Hz) at the carrier.

    sources holds, per name, a pair (kind, S) with kind "reference" for a phase noise of the
    reference (or a pump current referred to it), "oscillator" for the oscillator's own
    phase and "output" for noise added after the loop.
    """
    n = values["n"]
    low_pass = np.abs(closed_loop(values, freq)) ** 2
    high_pass = np.abs(error_transfer(values, freq)) ** 2
    shaping = {"reference": n ** 2 * low_pass, "oscillator": high_pass, "output": np.ones(freq.size)}
    terms = {}
    for name, (kind, spectrum) in sources.items():
        if kind not in shaping:
            raise JitterError(f"{name}: unknown kind {kind}")
        spectrum = np.broadcast_to(np.asarray(spectrum, dtype=float), freq.shape)
        if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
            raise JitterError(f"{name}: phase noise is negative or not finite")
        terms[name] = spectrum * shaping[kind]
    return terms


def plot(freq, terms, path, title):
    """Draw the single-sideband phase noise of each term and their sum."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    total = np.zeros(freq.size)
    for name, spectrum in terms.items():
        total += spectrum
        axes.semilogx(freq, 10 * np.log10(np.maximum(spectrum / 2, 1e-30)), label=name, linewidth=1.2)
    axes.semilogx(freq, 10 * np.log10(total / 2), color="black", linewidth=2, label="total")
    axes.set_xlim(BAND)
    axes.set_ylim(-190, -70)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("Phase noise (dBc/Hz)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# Transistor decks

def pin_sources(levels, vdd):
    """Return sources that drive static pins through 1 kohm."""
    return "".join(f"vset_{pin} set_{pin} vss {vdd if level else 0}\nrset_{pin} set_{pin} {pin} 1k\n"
                   for pin, level in levels.items())


def band_pins(band):
    return {f"b{bit}": (band >> bit) & 1 for bit in range(4)}


def oscillator_fixture(folder, title, vdd, enable, band, vctrl, control=None):
    """Return a deck head with the bias, the oscillator at a band and vctrl, and the buffer with its loads.

    control, if given, replaces the steady vctrl source value (for example a pwl). A zero-volt
    source (vinput) carries the oscillator's control input current.
    """
    deck = melbench.preamble(folder, title)
    deck += f"vdd vdd vss {vdd}\nvss vss 0 0\nven en_src vss {enable}\nren en_src en 1k\n"
    deck += pin_sources(band_pins(band), vdd)
    source = f"{vctrl:.5f}" if control is None else control
    deck += f"vctrl vctrl_src vss {source}\nrctrl vctrl_src vctrl 1k\ncctrl vctrl vss 2p\n"
    deck += "xbias en itail icp vdd vss bias\nricp icp vss 10k\n"
    deck += "vinput vctrl vctrl_in 0\nxvco gp gn vctrl_in b0 b1 b2 b3 itail vdd vss vco\n"
    deck += "xbuf gp gn clk_out clkd vdd vss cml2cmos\ncw_gp gp vss 8f\ncw_gn gn vss 8f\n"
    return deck + BUFFER_LOAD_ESTIMATE


def control_steps(times, vctrl, low=None):
    """Return (level, step time, quiet span before it) of each control input step after the kicks."""
    step_at = float(times[-1]) + CONTROL_DELAY
    steps = [(vctrl, step_at, CONTROL_SPAN)]
    if low is not None:
        steps.append((low, step_at + CONTROL_SPAN + CONTROL_MOVE_SETTLE, CONTROL_QUIET))
    return steps


def control_source(steps):
    """Return the pwl of vctrl: each level, then CONTROL_STEP above it from its step time, 100 ps edges."""
    points = [(0.0, steps[0][0])]
    for index, (level, step_at, _) in enumerate(steps):
        if index:
            move = step_at - CONTROL_MOVE_SETTLE
            points += [(move, points[-1][1]), (move + 100e-12, level)]
        points += [(step_at, level), (step_at + 100e-12, level + CONTROL_STEP)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.5f}" for time, value in points) + ")"


def kick_step(carrier=None):
    """Return the step over the kicks: POINTS_PER_CYCLE a cycle of the expected carrier with a margin."""
    highest = NOMINAL_FREQUENCY * 1.15 if carrier is None else carrier * CARRIER_MARGIN
    if not highest > 0:
        raise JitterError("the expected carrier must be positive")
    return 1 / (POINTS_PER_CYCLE * highest)


def isf_deck(folder, vdd, band, vctrl, times, low=None, carrier=None):
    """Return the oscillator deck with its loads, the differential charge kicks and vctrl steps after them."""
    fine = kick_step(carrier)
    fine_to = times[-1] + 6e-9
    steps = control_steps(times, vctrl, low)
    stop = steps[-1][1] + CONTROL_SPAN
    control = control_source(steps)
    deck = oscillator_fixture(folder, "melclk jitter: oscillator impulse sensitivity", vdd, f"{vdd}", band, vctrl,
                              control)
    deck += f"istart gn gp {START_PULSE}\n"
    deck += f"ikick gn gp pwl({kick_source(times, KICK_CHARGE)})\n"

    # Keep coarse steps through start-up and the vctrl step, and fine ones over the kicks
    deck += "nstep vss step_limit\n"
    deck += (f".model step_limit step_limit fine_from={times[0] - 4e-9:.6e} fine_to={fine_to:.6e}"
             f" coarse={COARSE_STEP:.3e} fine={fine:.3e}\n")
    # Run 1 ps past the last span, because the stop time is printed to 0.1 ps and may round below it
    deck += f".option klu method=trap\n.tran {fine:.3e} {stop + 1e-12:.6e} 0 {COARSE_STEP:.3e}\n"
    deck += ".control\n"
    deck += f"pre_osdi {loop.OSDI / 'step_limit.osdi'}\n"
    deck += "set numdgt=15\nset wr_singlescale\nsave v(gp) v(gn) v(vctrl) i(vinput)\nrun\n"
    deck += "wrdata isf.txt v(gp) v(gn) v(vctrl) i(vinput)\n.endc\n.end\n"
    return deck, stop


def oscillator_isf(folder, vdd, band, vctrl, low=None, carrier=None):
    """Run the kick transient and return the sensitivity fit, bias points, carrier, swing and control input.

    The control input is read at vctrl and, if low is given, at that lower level as well. carrier, the
    expected frequency, sets the step over the kicks.
    """
    folder = run_folder(folder)
    loop.compile_models()
    times = kick_times(KICK_START)
    deck, _ = isf_deck(folder, vdd, band, vctrl, times, low, carrier)
    melbench.run(deck, folder, "isf")
    return analyse_isf(Path(folder) / "isf.txt", times, control_steps(times, vctrl, low))


def control_input(time, vctrl, current, step_at, span=CONTROL_SPAN, taus=CONTROL_TAUS, quiet=None):
    """Fit the control input as a capacitance behind a resistor, with a DC current beside it.

    The fit starts 1 ns before step_at so that the source's edge is in it. Returns c, tau, leak.
    """
    current = measure.series(current, "control input current", np.asarray(time).size)
    quiet = span if quiet is None else quiet
    try:
        return measure.control_input_fit(time, vctrl, current, step_at, span, quiet, taus, lead=1e-9)
    except measure.MeasureError as error:
        raise JitterError(f"control input: {error}") from error


def analyse_isf(path, times, steps):
    """Return the sensitivity fit, bias points, carrier, swing and control input of a kick transient.

    control holds the control input at the kicks' vctrl, and controls every reading, lowest vctrl first.
    """
    time, gp, gn, vctrl, current = read_columns(path, 5).T
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, gp, gn, vctrl, current = time[keep], gp[keep], gn[keep], vctrl[keep], current[keep]
    differential = gp - gn

    # Check that the swing has settled before the kicks
    early = (time > times[0] - 40e-9) & (time < times[0] - 20e-9)
    late = (time > times[0] - 20e-9) & (time < times[0])
    swing = np.ptp(differential[late]) / 2
    if swing < 0.05:
        raise JitterError("the oscillator does not oscillate before the kicks")
    if abs(np.ptp(differential[early]) / 2 / swing - 1) > 0.03:
        raise JitterError("the oscillator swing is still settling when the kicks begin")

    # Fail where the kicks ran at fewer than POINTS_PER_CYCLE points a cycle
    kicked = (time >= times[0]) & (time <= times[-1] + 3e-9)
    period = 1 / measure.frequency(time[kicked], differential[kicked], 0.0)
    largest = np.max(np.diff(time[kicked]))
    if largest > period / POINTS_PER_CYCLE * 1.001:
        raise JitterError(f"kick steps up to {largest * 1e12:.3f} ps, {period / largest:.0f} points a cycle")

    charges = KICK_CHARGE * np.where(np.arange(times.size) % 2 == 0, 1.0, -1.0)
    phases, sensitivity = isf_samples(time, differential, times, charges)
    coefficients = fourier_fit(phases, sensitivity)
    scatter = np.std(sensitivity - fourier_value(coefficients, phases))

    # Take the bias points over one cycle after the last kick has settled
    edges = measure.crossings(time, differential, 0.0)
    edges = edges[edges > times[-1] + 3e-9]
    if edges.size < 2:
        raise JitterError("no whole cycle after the last kick")
    period = edges[1] - edges[0]
    points = np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = edges[0] + points * period
    bias = np.column_stack([np.interp(moments, time, gp), np.interp(moments, time, gn)])

    # Fit the control input to each vctrl step; vinput's current flows into the oscillator
    controls = []
    for level, step_at, quiet in steps:
        cap, tau, leak = control_input(time, vctrl, current, step_at, quiet=quiet)
        controls.append(dict(vctrl=level, cap=cap, tau=tau, leak=leak))
    return dict(coefficients=coefficients, phases=phases, sensitivity=sensitivity, scatter=scatter,
                points=points, bias=bias, frequency=1 / period, swing=swing,
                control=controls[0], controls=sorted(controls, key=lambda reading: reading["vctrl"]))


def oscillator_noise_deck(folder, vdd, band, vctrl, bias, freq, carrier):
    """Return the deck of the oscillator held at each bias point, with .noise of the tank current."""
    deck = oscillator_fixture(folder, "melclk jitter: oscillator noise at its bias points", vdd, vdd, band, vctrl)

    # Sense the differential short-circuit current into the held tank nodes
    deck += f"vholdp gp vss dc {bias[0][0]:.6f} ac 1\nvholdn gn vss {bias[0][1]:.6f}\n"
    deck += "hsensep isense mid vholdp 0.5\nhsensen mid vss vholdn -0.5\nrsense isense vss 1e9 noisy=0\n"
    deck += ".control\nset wr_singlescale\nset numdgt=15\n"
    spectrum = 1
    for index, (vp, vn) in enumerate(bias):
        deck += f"alter vholdp dc = {vp:.6f}\nalter vholdn dc = {vn:.6f}\n"
        deck += f"noise v(isense) vholdp dec 6 {freq[0]:.4e} {freq[-1]:.4e}\n"
        deck += f"setplot noise{spectrum}\nwrdata low{index}.txt onoise_spectrum\n"
        deck += f"noise v(isense) vholdp lin 2 {carrier:.6e} {carrier * 1.001:.6e}\n"
        deck += f"setplot noise{spectrum + 2}\nwrdata carrier{index}.txt onoise_spectrum\n"
        spectrum += 4
    deck += ".endc\n.end\n"
    return deck


def read_columns(path, count):
    """Return a wrdata table written with a single scale, checking its column count."""
    path = Path(path)
    if not path.exists():
        raise melbench.BenchError(f"missing simulation output {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count or data.shape[0] < 2:
        raise melbench.BenchError(f"{path}: expected {count} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise melbench.BenchError(f"{path}: a value is not finite")
    return data


def read_spectrum(path):
    """Return frequency and noise density from a wrdata file of one noise spectrum."""
    data = read_columns(path, 2)
    if np.any(data[:, 1] < 0):
        raise melbench.BenchError(f"{path}: noise density is negative")
    return data[:, 0], data[:, 1]


def oscillator_noise(folder, vdd, band, vctrl, bias, carrier):
    """Return offsets, and the differential tank noise current (A^2/Hz) at the carrier and offsets."""
    folder = run_folder(folder)
    freq = np.geomspace(BAND[0], BAND[1], 23)
    melbench.run(oscillator_noise_deck(folder, vdd, band, vctrl, bias, freq, carrier), folder, "osc_noise")
    thermal, low = [], []
    for index in range(len(bias)):
        offsets, density = read_spectrum(Path(folder) / f"low{index}.txt")
        low.append(np.interp(freq, offsets, density ** 2))
        thermal.append(read_spectrum(Path(folder) / f"carrier{index}.txt")[1][0] ** 2)
    return freq, np.array(thermal), np.array(low)


def pump_noise(folder, vdd, vlock, select, freq):
    """Return the pump's output noise current (A^2/Hz) at freq with both switches on and both off."""
    folder = run_folder(folder)
    deck = melbench.preamble(folder, "melclk jitter: pump noise")
    deck += f"vdd vdd vss {vdd}\nvss vss 0 0\n"
    deck += pin_sources({"en": 1, "sel0": select & 1, "sel1": select >> 1, "hold": 0}, vdd)
    deck += "xbias en itail icp vdd vss bias\nritail itail vss 5k\n"
    deck += f"vup up vss {vdd}\nvupb upb vss 0\nvdn dn vss {vdd}\nvdnb dnb vss 0\n"
    deck += "xcp up upb dn dnb vcp hold sel0 sel1 icp vdd vss cp\n"
    deck += f"vhold vcp vss dc {vlock:.5f} ac 1\nhsense isense vss vhold 1\nrsense isense vss 1e9 noisy=0\n"
    deck += ".control\nset wr_singlescale\nset numdgt=15\n"
    deck += f"noise v(isense) vhold dec 6 {freq[0]:.4e} {freq[-1]:.4e}\nsetplot noise1\nwrdata pump_on.txt onoise_spectrum\n"
    deck += f"alter vup dc = 0\nalter vupb dc = {vdd}\nalter vdn dc = 0\nalter vdnb dc = {vdd}\n"
    deck += f"noise v(isense) vhold dec 6 {freq[0]:.4e} {freq[-1]:.4e}\nsetplot noise3\nwrdata pump_off.txt onoise_spectrum\n"
    deck += ".endc\n.end\n"
    melbench.run(deck, folder, "pump_noise")
    result = []
    for name in ("pump_on", "pump_off"):
        offsets, density = read_spectrum(Path(folder) / f"{name}.txt")
        result.append(np.interp(freq, offsets, density ** 2))
    return result


def filter_noise_simulated(folder, vdd, freq):
    """Return the vctrl noise (V^2/Hz) of the lpf cell with the pump output open."""
    folder = run_folder(folder)
    deck = melbench.preamble(folder, "melclk jitter: filter noise")
    deck += f"vdd vdd vss {vdd}\nvss vss 0 0\n" + pin_sources({"park": 0}, vdd)
    deck += "xlpf vcp vctrl park vdd vss lpf\n"
    deck += f"iin vss vcp dc 0 ac 1\nrdc vcp vss 1e12 noisy=0\n.nodeset v(vcp)={vdd / 2}\n"
    deck += ".control\nset wr_singlescale\nset numdgt=15\n"
    deck += f"noise v(vctrl) iin dec 6 {freq[0]:.4e} {freq[-1]:.4e}\nsetplot noise1\nwrdata filter_noise.txt onoise_spectrum\n"
    deck += ".endc\n.end\n"
    melbench.run(deck, folder, "filter_noise")
    offsets, density = read_spectrum(Path(folder) / "filter_noise.txt")
    return np.interp(freq, offsets, density ** 2)


def buffer_edge_jitter(folder, vdd, common_mode, slope, carrier):
    """Return the rms jitter (s) of the buffer's clkd and clk_out edges from .noise at their bias point.

    The buffer is biased by equal inputs at the tank's common mode. An output left outside its
    linear region there has no valid bias point and is left out of the result. The output noise is referred to the input through the gain at the
    carrier, and slope is the differential input's slew (V/s) at its zero crossing.
    """
    folder = run_folder(folder)
    deck = melbench.preamble(folder, "melclk jitter: buffer noise at its trip point")
    deck += f"vdd vdd vss {vdd}\nvss vss 0 0\n"
    deck += f"vgp gp vss dc {common_mode:.5f} ac 1\nvgn gn vss {common_mode:.5f}\n"
    deck += "xbuf gp gn clk_out clkd vdd vss cml2cmos\ncw_gp gp vss 8f\ncw_gn gn vss 8f\n"
    deck += OUTPUT_LOAD + DIVIDER_LOAD
    deck += ".control\nset wr_singlescale\nop\nlet bias_clkd = v(clkd)\nlet bias_clk_out = v(clk_out)\n"
    deck += "print bias_clkd bias_clk_out\n"
    deck += f"ac lin 2 {carrier:.6e} {carrier * 1.001:.6e}\n"
    deck += "let gain_clkd = vecmax(mag(v(clkd)))\nlet gain_clk_out = vecmax(mag(v(clk_out)))\nprint gain_clkd gain_clk_out\n"
    index = 2
    for node in ("clkd", "clk_out"):
        deck += f"noise v({node}) vgp dec 10 1meg 20g\nsetplot noise{index}\n"
        deck += f"let total_{node} = onoise_total\nprint total_{node}\n"
        index += 2
    deck += ".endc\n.end\n"
    figures = melbench.run(deck, folder, "buffer_noise")
    result = {}
    for node in ("clkd", "clk_out"):
        for key in (f"bias_{node}", f"gain_{node}", f"total_{node}"):
            if key not in figures:
                raise melbench.BenchError(f"buffer noise run printed no {key}")
        if figures[f"gain_{node}"] <= 0:
            raise melbench.BenchError(f"buffer gain to {node} is zero at the carrier")
        if 0.2 * vdd < figures[f"bias_{node}"] < 0.8 * vdd:
            result[node] = figures[f"total_{node}"] / (figures[f"gain_{node}"] * slope)
    if not result:
        raise melbench.BenchError("neither buffer output is inside its linear region with equal inputs")
    return result


def plot_run(folder, path, title):
    """Draw the phase noise that a model bench run saved in folder."""
    source = Path(folder) / "phase_noise.txt"
    if not source.exists():
        raise JitterError(f"no {source}: run the model bench first")
    with open(source) as handle:
        header = handle.readline()
    names = header.lstrip("# ").split(" ", 1)[1].strip().split(",")
    data = np.loadtxt(source, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise JitterError(f"{source}: {data.shape[1]} columns for {len(names)} terms")
    plot(data[:, 0], dict(zip(names, data[:, 1:].T)), path, title)
