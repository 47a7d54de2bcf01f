"""Ripple bench: deterministic jitter at clk_out from supply ripple."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import melbench  # noqa: E402
import osc  # noqa: E402
from measure import MeasureError, crossings, edge_times, frequency as mean_frequency  # noqa: E402

RIPPLE_FREQUENCY = 10e6
RIPPLE_PP = 20e-3
SOURCE_RESISTANCE = 0.5
HOLD_RESISTANCE = 1e6
TARGET = 3.125e9
POINTS_PER_CYCLE = 200
PERIODS = 1
SWING_TOLERANCE = 0.03
MINIMUM_EDGES = 100

# The run starts from the enabled operating point with the tank pushed 50 mV apart on each side, so
# swing and vctrl settle within about 100 ns. A start through an en step lifts the tank by about 1.2 V,
# which couples 0.16 V into vctrl and leaves it 20 mV high behind a tail of several hundred ns.
# A straight 0.5 mV ramp of vctrl across one ripple period bends the phase by at most 0.6 ps at
# 300 MHz/V, and the run fails on a larger one.
KICK = 0.05
DRIFT_LIMIT = 0.5e-3

# The window opens a whole number of ripple periods after the start, because dj_pp over one period
# moves by about 0.6 ps with the ripple's phase at the window: the straight-line fit takes up part of
# the sine. No reading is taken before it, so the run settles at the oscillator bench's coarse step.
# Going back to POINTS_PER_CYCLE lifts the swing by 0.3% and pulls vctrl down by about 0.15 mV. The
# TIE still bends for about 10 ns after that, which read -0.05 ps at ss over a window opened 5 ns
# after the step change, so the fine step starts FINE_LEAD before the window.
SETTLE_PERIODS = 3
START = SETTLE_PERIODS / RIPPLE_FREQUENCY
FINE_LEAD = 15e-9
TAIL = 20e-12

# The start leaves a slow drift of the oscillator's frequency that bends the TIE, and a bend moves
# dj_pp by about its own size. A window counts only when its bend is within 1% of the row's 5 ps
# limit. Otherwise the run goes on at the fine step and the next whole ripple period is judged, and
# the bench fails when none of WINDOWS periods has settled.
BEND_LIMIT = 0.01 * 5e-12
WINDOWS = 3

# Over one ripple period the TIE's second harmonic in cosine phase looks much like a bend, so the
# bend is fitted beside the tone and its second harmonic. With the tone alone, windows that had
# settled read -0.01 to -0.03 ps at tt and ss.
TIE_HARMONICS = 2

# Band check: flat supply, frequency read at the oscillator bench's step after the kick has settled.
# The swing is full within 5 ns of the kick, and the frequency read over 6 to 11 ns lies 2 to 4 MHz
# above a reading over 15 to 40 ns, against band steps of about 45 MHz. The check runs at the coarse
# step until 1 ns before the reading, which moved the tt reading by -0.04 MHz.
CHECK_FINE_FROM = 5e-9
CHECK_SETTLE = 6e-9
CHECK_STOP = 11e-9

# First guess of the bank, used only to pick the second band to check: one code step moves 1/f^2 by
# this fraction of its value at the middle band (2.6 to 2.9% in the oscillator bench's maps)
CODE_FRACTION = 0.028

# A checked band this close to the target, in band steps, is the nearest without a check of its
# neighbour, because the bank's steps differ from their mean by much less than a third
ACCEPT_STEPS = 1 / 3


def tie(edges):
    """Return the time interval error of each edge against a least-squares ideal clock."""
    edges = edge_times(edges, "edges")
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} edges, need three or more")
    periods = np.diff(edges)
    typical = np.median(periods)
    if np.any(periods < 0.5 * typical) or np.any(periods > 1.5 * typical):
        raise MeasureError("edge record has a missing or extra edge")
    index = np.arange(edges.size)
    fit = np.polyfit(index, edges, 1)
    return edges - np.polyval(fit, index)


def dj_pp(edges, minimum_edges=MINIMUM_EDGES):
    """Return the peak-to-peak time interval error of an edge record."""
    edges = edge_times(edges, "edges")
    if edges.size < minimum_edges:
        raise MeasureError(f"only {edges.size} edges, need {minimum_edges}")
    return float(np.ptp(tie(edges)))


def tie_parts(edges, frequency, start, span):
    """Return the peak-to-peak of the TIE's tone at frequency and the signed peak-to-peak of its bend.

    The bend is the quadratic part of the TIE across the window, which a slow drift of the
    oscillator's frequency leaves after the straight-line fit. It is given as a quarter of its value
    at the end of the window, the peak-to-peak that remains after that fit.
    """
    edges = edge_times(edges, "edges")
    tone, polynomial = fit_tone(edges, tie(edges), frequency, start, span, degree=2, harmonics=TIE_HARMONICS)
    return tone, float(polynomial[2] / 4)


def fit_tone(time, value, frequency, start, span, degree, weights=None, harmonics=1):
    """Return the peak-to-peak of one tone and the coefficients of a polynomial in (time - start) / span.

    Both are fitted together by least squares, with the tone's harmonics up to the given order and
    the given weights a point.
    """
    x = (time - start) / span
    waves = []
    for order in range(1, harmonics + 1):
        phase = 2 * np.pi * order * frequency * time
        waves += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(waves + [x ** power for power in range(degree + 1)])
    scale = np.ones_like(time) if weights is None else np.sqrt(weights)
    solution = np.linalg.lstsq(basis * scale[:, None], value * scale, rcond=None)[0]
    return float(2 * np.hypot(solution[0], solution[1])), solution[2 * harmonics:]


def window_edges(edges, start, span):
    """Return the edges inside [start, start + span], which must cover the span."""
    edges = edge_times(edges, "edges")
    inside = edges[(edges >= start) & (edges <= start + span)]
    if inside.size < 3:
        raise MeasureError(f"only {inside.size} edges between {start:g} and {start + span:g} s")
    typical = np.median(np.diff(inside))
    if inside[0] - start > 1.5 * typical or start + span - inside[-1] > 1.5 * typical:
        raise MeasureError("edges stop short of the measurement window")
    return inside


def settled_swing(time, differential, start, stop, span=20e-9):
    """Return the peak differential swing at both ends of the window, failing when it still moves."""
    first = differential[(time >= start) & (time <= start + span)]
    last = differential[(time >= stop - span) & (time <= stop)]
    if first.size < 10 or last.size < 10:
        raise MeasureError("too few points to check the swing")
    early, late = np.ptp(first) / 2, np.ptp(last) / 2
    if abs(late - early) > SWING_TOLERANCE * late:
        raise MeasureError(f"swing still moving: {early:.3f} V, then {late:.3f} V")
    return early, late


def tone_fit(time, value, frequency, start, stop):
    """Return the peak-to-peak amplitude of one tone and the straight-line drift across start..stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be equal 1-D arrays")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise MeasureError("too few points in the window for a tone")
    t, v = time[inside], value[inside]
    if np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise MeasureError("waveform must be finite with time increasing")
    tone, polynomial = fit_tone(t, v, frequency, start, stop - start, degree=1, weights=np.gradient(t))
    return tone, float(polynomial[1])


def tone_pp(time, value, frequency, start, stop):
    """Return the peak-to-peak amplitude of one tone in a waveform, projected over start..stop."""
    return tone_fit(time, value, frequency, start, stop)[0]


def per_code(first, second):
    """Return the change of 1/f^2 a band code on the line through two checked (band, frequency) pairs.

    The switched bank capacitance grows by one unit a code step down, so 1/f^2 is linear in the code.
    """
    (band_a, frequency_a), (band_b, frequency_b) = first, second
    if band_a == band_b or not np.all(np.isfinite([frequency_a, frequency_b])):
        raise MeasureError("need two distinct bands with finite frequencies")
    slope = (frequency_b ** -2 - frequency_a ** -2) / (band_b - band_a)
    if slope >= 0:
        raise MeasureError(f"band {max(band_a, band_b)} is not above band {min(band_a, band_b)} in frequency")
    return slope


def expected_band(first, second, target=TARGET):
    """Return the band nearest the target on the line through two checked (band, frequency) pairs."""
    band_a, frequency_a = first
    code = band_a + (target ** -2 - frequency_a ** -2) / per_code(first, second)
    return int(np.clip(round(code), 0, osc.BANDS - 1))


def band_step(first, second, target=TARGET):
    """Return the frequency step of one band at the target on the line through two checked pairs."""
    return float(-0.5 * per_code(first, second) * target ** 3)


def straddles(bands, middle, target=TARGET):
    """Return True when the mapped bands hold the target between two of them, or reach an end band."""
    bands = list(bands)
    middle = np.asarray(middle, dtype=float)
    if len(bands) != middle.size or middle.size == 0 or not np.all(np.isfinite(middle)):
        raise MeasureError("band map must give one finite frequency a band")
    below = np.any(middle <= target) or 0 in bands
    above = np.any(middle >= target) or osc.BANDS - 1 in bands
    return bool(below and above)


def check_band(folder, vdd, band, library):
    """Return the mid-rail frequency of one band on a flat supply, from its own short run, and its kick."""
    folder = Path(folder)
    name = f"band{band}"
    kick = operating_point(folder, vdd, band, name)
    deck = ripple_deck(folder, vdd, band, kick, ripple=0.0, step=osc.STEP, fine_from=CHECK_FINE_FROM,
                       stop=CHECK_STOP, output=f"{name}.txt", library=library)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    melbench.run(deck, folder, name, timeout=3600)
    osc.check_log(folder, name)
    return band_reading(read_record(folder / f"{name}.txt")), kick


def band_reading(table):
    """Return the frequency of a band check, failing unless it was read at the oscillator bench's step."""
    fine_window(table["time"], CHECK_SETTLE, CHECK_STOP, osc.STEP)
    frequency = mean_frequency(table["time"], table["differential"], 0.0, settle=CHECK_SETTLE)
    osc.least_points([{"freq": frequency}], osc.STEP)
    return frequency


def second_band(middle, frequency, target=TARGET):
    """Return the band that CODE_FRACTION expects nearest the target, never the middle band itself."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise MeasureError(f"band {middle} gave no frequency ({frequency})")
    code = middle + (1 - (frequency / target) ** 2) / CODE_FRACTION
    band = int(np.clip(round(code), 0, osc.BANDS - 1))
    if band == middle:
        band += 1 if frequency < target else -1
    return int(np.clip(band, 0, osc.BANDS - 1))


def nearest_band(checked, step, target=TARGET):
    """Return the checked band nearest the target, or None while that is still open.

    A band within ACCEPT_STEPS of a band step is taken at once. Otherwise the bands on both sides of
    the target must be checked.
    """
    bands = sorted(checked)
    straddled = straddles(bands, [checked[band] for band in bands], target)
    closest = min(bands, key=lambda band: abs(checked[band] - target))
    if abs(checked[closest] - target) <= ACCEPT_STEPS * step:
        return closest
    if not straddled:
        return None
    below = [band for band in bands if checked[band] <= target] or [0]
    above = [band for band in bands if checked[band] >= target] or [osc.BANDS - 1]
    low, high = max(below), min(above)
    if high - low > 1:
        return None
    return min({low, high}, key=lambda band: abs(checked[band] - target))


def next_band(checked, target=TARGET):
    """Return the band to check next: inside the bracket around the target, or beyond the checked bands."""
    bands = sorted(checked)
    below = [band for band in bands if checked[band] <= target]
    above = [band for band in bands if checked[band] >= target]
    if below and above:
        low, high = max(below), min(above)
        guess = expected_band((low, checked[low]), (high, checked[high]), target)
        return int(np.clip(guess, low + 1, high - 1))
    nearest = sorted(bands, key=lambda band: abs(checked[band] - target))[:2]
    guess = expected_band(*[(band, checked[band]) for band in nearest], target)
    if below:
        return int(np.clip(guess, max(below) + 1, osc.BANDS - 1))
    return int(np.clip(guess, 0, min(above) - 1))


def choose_band(folder, vdd, library=None):
    """Return the band whose mid-rail frequency is nearest the target, its frequency and its kick.

    The middle band is checked first, then the band that CODE_FRACTION expects, and the line through
    the two gives the band step. Each further check takes the band that the line through the checks
    nearest the target expects.
    """
    checked, kicks = {}, {}

    def check(band):
        checked[band], kicks[band] = check_band(folder, vdd, band, library)
        print(f"band {band}: {checked[band] / 1e9:.4f} GHz at mid-rail", flush=True)

    # Check the middle band, then the band the first guess expects
    middle = osc.BANDS // 2
    check(middle)
    second = second_band(middle, checked[middle])
    check(second)
    step = band_step((middle, checked[middle]), (second, checked[second]))

    # Narrow down to the nearest band
    while (band := nearest_band(checked, step)) is None:
        check(next_band(checked))
    return band, checked[band], kicks[band]


def operating_point(folder, vdd, band, name):
    """Return the .ic kick that starts the enabled oscillator: its tank pushed KICK apart on each side."""
    deck = ripple_deck(folder, vdd, band, None, ripple=0.0, analysis="op")
    figures = melbench.run(deck, folder, f"{name}_op", timeout=600)
    if "gp0" not in figures or "gn0" not in figures:
        raise MeasureError(f"{name}: operating point printed no tank voltages")
    return {"gp": figures["gp0"] + KICK, "gn": figures["gn0"] - KICK}


def window_start(index):
    """Return the start of a window: whole ripple periods after START."""
    return START + index * PERIODS / RIPPLE_FREQUENCY


def record_stop():
    """Return the end of the ripple run: the last window that may be judged, and TAIL."""
    return window_start(WINDOWS - 1) + PERIODS / RIPPLE_FREQUENCY + TAIL


def step_limit(library, fine_from, step):
    """Return the deck lines and the control line that hold COARSE_STEP until fine_from, then step."""
    lines = (f"Vfine fine 0 pwl(0 0 {fine_from:.9g} 0 {fine_from + 100e-12:.9g} 1)\n"
             f"Nstep fine 0 ripple_step\n"
             f".model ripple_step step_window coarse={osc.COARSE_STEP:g} fine={step:.4g}\n")
    return lines, f"pre_osdi {library}\n"


VECTORS = ["v(clk)", "v(gp)", "v(gn)", "v(vdd)", "v(vctrl)"]
RECORD = ["v(clk)", "v(gp,gn)", "v(vdd)", "v(vctrl)"]


def ripple_deck(folder, vdd, band, kick, ripple=RIPPLE_PP, step=None, fine_from=None, stop=None,
                output="ripple.txt", analysis="tran", library=None):
    """Return the open-loop deck: bias, oscillator and buffer on a rippled supply, with the buffer's loads.

    The deck starts enabled from its operating point, with the kick given as tank voltages. A run
    settles at the coarse step and goes to the given step at fine_from, through the step limit library.
    A session deck has no run of its own, because melbench.Session runs it period by period.
    """
    limit, control = "", ""
    if analysis in ("tran", "session"):
        if step is None or fine_from is None or stop is None or library is None:
            raise melbench.BenchError("a ripple run needs its step, fine_from, stop and step limit library")
        limit, control = step_limit(library, fine_from, step)
    bits = osc.band_bits(band)
    sources = "".join(f"Rb{bit} b{bit} {'vdd' if value else '0'} 1k\n" for bit, value in enumerate(bits))
    middle = vdd / 2
    start_state = "" if kick is None else f".ic v(gp)={kick['gp']:.9g} v(gn)={kick['gn']:.9g}"
    if analysis == "op":
        analysis_lines = ".control\nset num_threads=1\nop\nlet gp0 = v(gp)\nlet gn0 = v(gn)\nprint gp0 gn0\n.endc"
    elif analysis == "session":
        analysis_lines = f".tran {step:.4g} {stop:.6g} 0 {osc.COARSE_STEP:.4g}\n.control\n{control}.endc"
    else:
        analysis_lines = (f".tran {step:.4g} {stop:.6g} 0 {osc.COARSE_STEP:.4g}\n.control\n{control}set num_threads=1\n"
                          f"set numdgt=15\nrun\nwrdata {output} {' '.join(RECORD)}\n.endc")
    return melbench.preamble(folder, f"ripple bench, band {band}") + f"""
* supply with 10 MHz ripple through a real source impedance
Vsup vsup 0 sin({vdd:g} {ripple / 2:g} {RIPPLE_FREQUENCY:g} 0 0 0)
Rsup vsup vdd {SOURCE_RESISTANCE:g}
Vload vddl 0 {vdd:g}

* enabled from the start through a real source impedance
Ven ens 0 {vdd:g}
Ren ens en 1k
Xbias en itail icp vdd 0 bias
Xcp icp icp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1

* vctrl held at mid-rail from the pump side of the filter. The pump in lock is a
* high-impedance node, so the hold goes through 1 Mohm and the filter caps hold vctrl.
Vhold holds 0 {middle:g}
Rhold holds vcp {HOLD_RESISTANCE:g}
Xlpf vcp vctrl 0 vdd 0 lpf
.ic v(vcp)={middle:g} v(vctrl)={middle:g} v(xlpf.vc1)={middle:g}

* band code from the rippled supply
{sources}
Xv gp gn vctrl b0 b1 b2 b3 itail vdd 0 vco
Cseed gp 0 1f

* buffer with its output load and the first divider cell
Xbuf gp gn clk clkd vdd 0 cml2cmos
Xout clk 0 0 vddl vddl clk_out sky130_fd_sc_hd__clkbuf_16
Cout clk 0 100f
Xdiv clkd 0 0 div_out div_mod vdd 0 div23_tspc
{limit}
{start_state}
.save v(clk) v(gp) v(gn) v(vdd) v(vctrl)
* bypass stays off: with it the held vctrl drifted by about 2 mV every 100 ns at tt
.option method=trap klu
{analysis_lines}
.end
"""


def read_record(path):
    """Return the ripple run's table with the repeated time points dropped."""
    table = melbench.read_table(path, ["clk", "differential", "vdd", "vctrl"])
    keep = np.concatenate(([True], np.diff(table["time"]) > 0))
    return {key: values[keep] for key, values in table.items()}


def fine_window(time, start, stop, step):
    """Fail unless every time step inside start..stop is at most step, the record's resolution."""
    time = np.asarray(time, dtype=float)
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 2 or inside[0] - start > step * 1.001 or stop - inside[-1] > step * 1.001:
        raise MeasureError(f"record does not cover {start:g} to {stop:g} s")
    largest = np.max(np.diff(inside))
    if largest > step * 1.001:
        raise MeasureError(f"step of {largest * 1e12:.2f} ps in the window, limit {step * 1e12:.3f} ps")


def measure_record(table, vdd, step, start=START):
    """Return the figures of a ripple run over whole ripple periods from start."""
    time = table["time"]
    span = PERIODS / RIPPLE_FREQUENCY
    fine_window(time, start, start + span, step)

    # Measure over whole ripple periods after start-up
    early, late = settled_swing(time, table["differential"], start, start + span)
    print(f"differential swing {early:.3f} V at the start of the window, {late:.3f} V at its end", flush=True)
    ripple_pp = tone_pp(time, table["vdd"], RIPPLE_FREQUENCY, start, start + span)
    edges = window_edges(crossings(time, table["clk"], vdd / 2), start, span)
    errors = tie(edges)
    print(f"{edges.size} clk_out edges, TIE from {errors.min() * 1e12:+.2f} to {errors.max() * 1e12:+.2f} ps",
          flush=True)

    # Split the ripple's tone from the bend of a slow drift
    tone, bend = tie_parts(edges, RIPPLE_FREQUENCY, start, span)
    print(f"TIE tone {tone * 1e12:.2f} ps peak to peak, bend {bend * 1e12:+.2f} ps from a slow frequency drift",
          flush=True)

    # Split the tank's share from the buffer's
    tank = window_edges(crossings(time, table["differential"], 0.0, rising=False), start, span)
    vctrl_pp, vctrl_drift = tone_fit(time, table["vctrl"], RIPPLE_FREQUENCY, start, start + span)
    print(f"tank TIE {dj_pp(tank) * 1e12:.2f} ps peak to peak, vctrl ripple {vctrl_pp * 1e6:.1f} uV, "
          f"drift {vctrl_drift * 1e6:+.1f} uV across the window", flush=True)

    # Refuse a window on a filter that still settles
    if abs(vctrl_drift) > DRIFT_LIMIT:
        raise MeasureError(f"vctrl still moves by {vctrl_drift * 1e3:.2f} mV across the window "
                           f"(limit {DRIFT_LIMIT * 1e3:g} mV)")

    return dict(
        window_ns=start * 1e9,
        f_run_ghz=(edges.size - 1) / (edges[-1] - edges[0]) / 1e9,
        ripple_pp_mv=ripple_pp * 1e3,
        swing_v=late,
        vctrl_ripple_uv=vctrl_pp * 1e6,
        vctrl_drift_uv=vctrl_drift * 1e6,
        tank_dj_pp_ps=dj_pp(tank) * 1e12,
        tie_tone_pp_ps=tone * 1e12,
        tie_bend_ps=bend * 1e12,
        dj_pp_ps=dj_pp(edges) * 1e12,
    )


def settled_figures(record, vdd, step):
    """Return the figures of the first window whose bend is within BEND_LIMIT.

    record(stop) must return the run's table up to stop. The windows follow each other by whole
    ripple periods from START, and the bench fails when none of WINDOWS has settled.
    """
    span = PERIODS / RIPPLE_FREQUENCY
    bends = []
    for index in range(WINDOWS):
        start = window_start(index)
        figures = measure_record(record(start + span + TAIL), vdd, step, start)
        bends.append(figures["tie_bend_ps"])
        settled = abs(figures["tie_bend_ps"]) <= BEND_LIMIT * 1e12
        print(f"window at {start * 1e9:g} ns {'settled' if settled else 'not settled'}: "
              f"bend {figures['tie_bend_ps']:+.3f} ps (limit {BEND_LIMIT * 1e12:g} ps), "
              f"dj_pp {figures['dj_pp_ps']:.3f} ps", flush=True)
        if settled:
            return figures
    readings = ", ".join(f"{bend:+.3f}" for bend in bends)
    raise MeasureError(f"the TIE still bends after {WINDOWS} ripple periods ({readings} ps, "
                       f"limit {BEND_LIMIT * 1e12:g} ps)")


def main():
    clock = melbench.CpuClock("ripple")
    started = clock.last
    corner = melbench.corner()
    vdd = corner["vdd"]
    folder = melbench.work_dir(f"b-ripple-{corner['name']}")
    print(f"ripple bench at {corner['name']}: {RIPPLE_PP * 1e3:g} mV peak to peak of "
          f"{RIPPLE_FREQUENCY / 1e6:g} MHz on {vdd:g} V", flush=True)

    # Pick the lock band from short mid-rail runs
    band_folder = folder / "bands"
    band_folder.mkdir(parents=True, exist_ok=True)
    band, frequency, kick = choose_band(band_folder, vdd, osc.compile_step_limit(band_folder))
    print(f"lock band {band} at {frequency / 1e9:.4f} GHz", flush=True)
    clock.stage("band search")

    # Run the rippled oscillator and buffer from the band check's operating point, whose deck is the same
    (folder / "ripple.txt").unlink(missing_ok=True)
    step = 1 / (POINTS_PER_CYCLE * frequency)
    print(f"running {(START - FINE_LEAD) * 1e9:g} ns at {osc.COARSE_STEP * 1e12:g} ps, then {PERIODS} ripple "
          f"period at {POINTS_PER_CYCLE} points a cycle from {FINE_LEAD * 1e9:g} ns before the window, "
          f"and up to {WINDOWS - 1} more until the bend has settled", flush=True)
    deck = ripple_deck(folder, vdd, band, kick, step=step, fine_from=START - FINE_LEAD, stop=record_stop(),
                       analysis="session", library=osc.compile_step_limit(folder))
    session = melbench.Session(deck, folder, "ripple")
    session.save(VECTORS)

    def record(stop):
        session.run_until(stop, first=session.stop is None)
        session.send(f"wrdata ripple.txt {' '.join(RECORD)}")
        osc.check_log(folder, "ripple")
        return read_record(folder / "ripple.txt")

    # Judge whole ripple periods until the bend has settled
    try:
        figures = dict(band=band, f_mid_ghz=frequency / 1e9)
        figures.update(settled_figures(record, vdd, step))
    finally:
        session.close()
    clock.stage("ripple run and measurement")
    figures["cpu_s"] = clock.last - started
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
