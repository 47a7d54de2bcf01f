"""melclk loop bench"""
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop as model_loop  # noqa: E402
import measure  # noqa: E402
import melbench  # noqa: E402
import osc  # noqa: E402

FREF = 125e6
PERIOD = 1 / FREF
N = 25
TARGET = N * FREF
PUMP_SELECT = 2
EN_AT = 1e-9
HOLD_OFF = 0.3e-6
STEP_AT = 0.7e-6
STEP = 0.5e-9
STOP = STEP_AT + 2.0e-6
WINDOW = 20
SETTLE_TOLERANCE = 5e-12
HELD_TOLERANCE = 0.5e-3
HELD_TRIALS = 3
WHOLE_LOOP_CORNERS = ("tt",)

# The whole loop runs at 16 points a cycle, which slows the simulated tank by about 1.3%, so its
# preset is trimmed on the loop deck itself. The ten-cycle run gets 50 points a cycle.
OPTIONS = ".option klu method=trap reltol=2e-3 bypass=1\n"
COARSE_STEP = 20e-12
FINE_STEP = 1 / (50 * TARGET)
MAP_STEP = osc.STEP
SETTLING_STEP = 50e-12
TRIMS = 4
FREQUENCY_TOLERANCE = 0.5e6
AVERAGE_SPAN = 20e-9
LOOK_AHEAD = 20e-9
PRIME = 0.5e-9
PARKED = 1.0
PREDICTION_TOLERANCE = 20e-12
TEN_CYCLES = 10
INPUT_STEP_AT = 500e-9
INPUT_SPAN = 100e-9
TEN_OFFSET = 0.3e-9
OUTPUT_LOAD = "xload clk_out vss vss vdd vdd clk_out_load sky130_fd_sc_hd__clkbuf_16\ncload clk_out vss 100f\n"


def bits(value, width):
    """Return the bits of value, least significant first."""
    return [(value >> index) & 1 for index in range(width)]


def static_inputs(levels, vdd):
    """Return sources that drive static pins through a 1 kohm source impedance."""
    lines = []
    for pin, level in levels.items():
        lines.append(f"vset_{pin} set_{pin} vss {vdd if level else 0}")
        lines.append(f"rset_{pin} set_{pin} {pin} 1k")
    return "\n".join(lines) + "\n"


def enable_input(vdd, at=EN_AT, edge=100e-12):
    """Return an en source that is low at first and steps high with a real edge."""
    return f"vset_en set_en vss pwl(0 0 {at:.4e} 0 {at + edge:.4e} {vdd})\nrset_en set_en en 1k\n"


def hold_input(vdd, until):
    """Return a hold source that keeps the pump off until a given time."""
    return (f"vset_hold set_hold vss pwl(0 {vdd} {until:.6e} {vdd} {until + 50e-12:.6e} 0)\n"
            "rset_hold set_hold hold 1k\n")


def window_levels(vdd, count=5):
    """Return the vctrl levels of a tuning curve, evenly over the pump window."""
    return list(np.linspace(0.3, vdd - 0.3, count))


def tuning(folder, vdd):
    """Pick the band nearest the target at mid-rail and return its tuning curve at 50 points a cycle."""
    mid = vdd / 2
    middle = osc.tuning_map(folder / "bands", vdd, list(range(osc.BANDS)), [mid])[:, 0]
    for code, value in enumerate(middle):
        print(f"loop: band {code:2d} at mid-rail {value / 1e9:.4f} GHz", flush=True)
    band = int(np.argmin(np.abs(middle - TARGET)))

    levels = window_levels(vdd)
    curve = osc.tuning_map(folder / "curve", vdd, [band], levels)[0]
    for level, value in zip(levels, curve):
        print(f"loop: band {band} vctrl {level:.3f} V {value / 1e9:.4f} GHz", flush=True)
    if not curve.min() <= TARGET <= curve.max():
        raise melbench.BenchError(f"band {band} does not reach {TARGET / 1e9:.4f} GHz")
    if np.any(np.diff(curve) <= 0):
        raise melbench.BenchError(f"band {band} tuning curve is not monotonic")
    vlock = float(np.interp(TARGET, curve, levels))
    return band, np.array(levels), curve, vlock


def pump_currents(folder, vdd, vlock, select=PUMP_SELECT):
    """Return the up and dn currents (A) at vcp = vlock and pump setting select, from 3 ns pulses.

    The bias and the pump's servo start through en, and the pulses come after the servo has settled.
    """
    if select not in range(4):
        raise ValueError(f"pump setting {select} outside 0..3")
    width = 3e-9
    starts = {"up": 400e-9, "dn": 700e-9}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = melbench.preamble(folder, f"melclk loop bench: pump currents, setting {select}")
    deck += f"vdd vdd vss {vdd}\nvss vss 0 0\n"
    deck += enable_input(vdd)
    deck += static_inputs({"sel0": select & 1, "sel1": select >> 1, "hold": 0}, vdd)
    deck += "xbias en itail icp vdd vss bias\nritail itail vss 5k\n"
    for name, start in starts.items():
        points = f"0 0 {start:.4e} 0 {start + 50e-12:.4e} {vdd} {start + width:.4e} {vdd} {start + width + 50e-12:.4e} 0"
        deck += f"v{name}src {name}src vss pwl({points})\n"
        deck += f"x{name} {name}src vss vss vdd vdd {name} sky130_fd_sc_hd__clkbuf_2\n"
        deck += f"x{name}b {name}src vss vss vdd vdd {name}b sky130_fd_sc_hd__inv_2\n"
    deck += "xcp up upb dn dnb vcp hold sel0 sel1 icp vdd vss cp\n"
    deck += f"vcp vcp vss {vlock}\n"
    deck += f".ic v(vcp)={vlock}\n"
    deck += OPTIONS + ".tran 10p 720n 0 20p uic\n"
    deck += ".control\nrun\n"
    deck += "meas tran qidle integ i(vcp) from=380n to=390n\n"
    deck += "meas tran qup integ i(vcp) from=399n to=409n\n"
    deck += "meas tran qdn integ i(vcp) from=699n to=709n\n"
    deck += f"let iup = (qup - qidle) / {width}\nlet idn = (qidle - qdn) / {width}\nprint iup idn\n"
    deck += ".endc\n.end\n"
    figures = melbench.run(deck, folder, f"pump{select}")
    missing = {"iup", "idn"} - figures.keys()
    if missing:
        raise melbench.BenchError(f"pump run printed no {', '.join(sorted(missing))}")
    return figures["iup"], figures["idn"]


def filter_values(folder, vdd):
    """Return the loop filter's element values fitted to its transistor-level transimpedance."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = melbench.preamble(folder, "melclk loop bench: filter transimpedance")
    deck += f"vdd vdd vss {vdd}\nvss vss 0 0\n"
    deck += static_inputs({"park": 0}, vdd)
    deck += "xlpf vcp vctrl park vdd vss lpf\n"
    deck += f"iin vss vcp dc 0 ac 1\nrdc vcp vss 1e12\n.nodeset v(vcp)={vdd / 2}\n"
    deck += ".control\nac dec 20 10k 500meg\nwrdata filter.txt v(vctrl) v(vcp)\n.endc\n.end\n"
    melbench.run(deck, folder, "filter")
    data = np.loadtxt(folder / "filter.txt", ndmin=2)
    if data.shape[1] != 6:
        raise melbench.BenchError("filter run wrote no complex transimpedance")
    freq = data[:, 0]
    return measure.fit_filter(freq, data[:, 1] + 1j * data[:, 2], vcp_impedance=data[:, 4] + 1j * data[:, 5])


def control_input(folder, vdd, band, vctrl, step=0.05, max_step=None):
    """Return the oscillator's control input as seen from vctrl: dict c (F), tau (s), leak (A).

    The oscillator runs with its buffer and divider, started through en, with vctrl on a source
    that steps by step at INPUT_STEP_AT; the charge that the input takes after the step gives c
    and tau, and the source's current before it the DC current that the input draws.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    max_step = FINE_STEP if max_step is None else max_step
    deck = melbench.preamble(folder, "melclk loop bench: oscillator control input")
    deck += f"vdd vdd vss {vdd}\nvss vss 0 0\n"
    pins = {f"b{index}": bit for index, bit in enumerate(bits(band, 4))}
    pins.update({f"p{index}": bit for index, bit in enumerate(bits(N - 16, 4))})
    deck += static_inputs(pins, vdd) + enable_input(vdd)
    deck += """xbias en itail icp vdd vss bias
ricp icp vss 5k
xvco gp gn vctrl b0 b1 b2 b3 itail vdd vss vco
xbuf gp gn clk_out clkd vdd vss cml2cmos
xdiv clkd p0 p1 p2 p3 fb fb_div2 vdd vss divider
cw_gp gp vss 8f
cw_gn gn vss 8f
cw_clkd clkd vss 10f
cw_fb fb vss 15f
cw_vctrl vctrl vss 20f
""" + OUTPUT_LOAD
    edge = INPUT_STEP_AT + 100e-12
    deck += f"vctl vctrl vss pwl(0 {vctrl} {INPUT_STEP_AT:.4e} {vctrl} {edge:.4e} {vctrl + step})\n"
    deck += "".join(f".ic v({pin})={vdd * level:.6f}\n" for pin, level in pins.items()) + ".ic v(en)=0\n"
    deck += OPTIONS + f".tran 10p {INPUT_STEP_AT + INPUT_SPAN:.4e} 0 {max_step:.4e} uic\n"
    deck += ".control\nsave i(vctl)\nrun\nwrdata input.txt i(vctl)\n.endc\n.end\n"
    melbench.run(deck, folder, "input")
    table = melbench.read_table(folder / "input.txt", ["current"])
    c, tau, leak = measure.control_input(table["time"], -table["current"], INPUT_STEP_AT, step, INPUT_SPAN)
    return dict(c=c, tau=tau, leak=leak)


def trap_factor(step, frequency=TARGET):
    """Return the factor by which trap integration at a given step slows an LC tank."""
    x = np.pi * step * frequency
    return float(np.arctan(x) / x)


def reference_source(edges, vdd, edge=100e-12):
    """Return a PWL reference with real edges, high for half a period after each rising edge."""
    half = 0.5 * PERIOD
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (rise + half - edge / 2, vdd),
                   (rise + half + edge / 2, 0.0)]
    text = "\n+ ".join(f"{t:.9e} {v}" for t, v in points)
    return f"vrefsrc refsrc vss pwl(\n+ {text})\nrref refsrc ref_in 50\n"


def reference_after(fb_edges, hold_off, delay, offset, stop, step_at=None, step=0.0, prime=0.5e-9):
    """Return reference edges that follow the divider from the first edge after hold_off.

    The detector holds a dn state from the divider edges that came while the reference was
    withheld, so the first reference edge comes prime after a divider edge to clear it with the
    pump still held. The edges after it reach the detector offset before the divider's.
    """
    edges = measure.edge_times(fb_edges, "feedback edges")
    after = edges[edges > hold_off + 1e-9]
    if after.size < 2:
        raise measure.MeasureError("fewer than two divider edges after the hold")
    first = after[0] + prime - delay
    train = after[1] - delay - offset + PERIOD * np.arange(int((stop - after[1]) / PERIOD) + 1)
    if step_at is not None:
        train = np.where(train >= step_at, train + step, train)
    train = train[train < stop - 1e-9]
    return np.concatenate(([first], train)), first + 2e-9


def buffer_delay(ref_source_edges, ref_seen):
    """Return the delay from each reference source edge to the detector input, on average."""
    delays = [seen - edge for edge in ref_source_edges
              for seen in ref_seen[(ref_seen > edge) & (ref_seen < edge + 1e-9)][:1]]
    if not delays:
        raise measure.MeasureError("no reference edge reached the detector")
    return float(np.mean(delays))


def pump_kicks(time_axis, vcp, ref_edges, before=0.1e-9, after=1.0e-9):
    """Return the sum of the steps that the pump puts on vcp at each reference edge.

    The step is read from just before the edge to just after the widest pulse, so that the
    slow drift of the filter between edges hardly enters it.
    """
    return float(np.sum(np.interp(ref_edges + after, time_axis, vcp) - np.interp(ref_edges - before, time_axis, vcp)))


def predict_edges(fb_edges, after, count=2, span=4):
    """Return the next count divider edges later than after, extrapolated from the last span periods.

    The pump is held while they are predicted, so the divider runs at a constant period.
    """
    edges = measure.edge_times(fb_edges, "divider edges")
    if edges.size < span + 1:
        raise measure.MeasureError(f"{edges.size} divider edges, {span + 1} needed to extrapolate")
    period = float(np.mean(np.diff(edges[-span - 1:])))
    first = edges[-1] + period * max(1, int(np.floor((after - edges[-1]) / period)) + 1)
    return first + period * np.arange(count)


# Whole transistor loop, one interactive run from the held start to the end

def pulse(vdd, start, width, period, low=0.0, high=None, edge=100e-12):
    """Return the parameter vector of a pulse source whose edge is centred on start."""
    high = vdd if high is None else high
    return f"[ {low} {high} {start - edge / 2:.12e} {edge:.3e} {edge:.3e} {width - edge:.12e} {period:.12e} ]"


def loop_deck(folder, vdd, band, vlock, stop, max_step):
    """Return the whole transistor loop deck, started through en from preset voltages.

    The hold, the first reference edge and the reference train are pulse sources parked
    beyond the run, which the bench moves once it has seen the divider's phase.
    """
    deck = melbench.preamble(folder, "melclk loop bench: transistor loop")
    deck += f"vdd vdd vss {vdd}\nvss vss 0 0\n"
    pins = {"park": 0, "win_clr": 0, "sel0": PUMP_SELECT & 1, "sel1": PUMP_SELECT >> 1}
    pins.update({f"b{index}": bit for index, bit in enumerate(bits(band, 4))})
    pins.update({f"p{index}": bit for index, bit in enumerate(bits(N - 16, 4))})
    deck += static_inputs(pins, vdd)
    deck += enable_input(vdd)
    deck += f"vhold set_hold vss pulse({pulse(vdd, PARKED, PARKED, 2 * PARKED, low=vdd, high=0.0, edge=50e-12)[2:-2]})\n"
    deck += "rset_hold set_hold hold 1k\n"
    deck += f"vprime refprime vss pulse({pulse(vdd, PARKED, PERIOD / 2, 2 * PARKED)[2:-2]})\n"
    deck += f"vtrain refsrc refprime pulse({pulse(vdd, PARKED, PERIOD / 2, PERIOD)[2:-2]})\n"
    deck += "rref refsrc ref_in 50\n"
    deck += ("xana vdd vss ref_in clk_out clk_ctrl fb_div2 phase_wide b0 b1 b2 b3 p0 p1 p2 p3"
             " hold park sel0 sel1 en win_clr melclk_analog\n")
    deck += OUTPUT_LOAD

    # Start from presets with uic, so that no operating point search decides the state
    levels = {pin: vdd * level for pin, level in pins.items()}
    levels.update({"hold": vdd, "en": 0.0, "xana.vctrl": vlock, "xana.vcp": vlock, "xana.xlpf.vc1": vlock})
    deck += "".join(f".ic v({node})={value:.6f}\n" for node, value in levels.items())
    deck += OPTIONS + f".tran 10p {stop:.6e} 0 {max_step:.4e} uic\n.end\n"
    return deck


HELD_VECTORS = ["v(xana.refb)", "v(xana.fb)", "v(xana.clkd)"]


def held_start(folder, vdd, band, vlock, stop, max_step, vectors, name):
    """Start the loop run and run it with the pump held and no reference to HOLD_OFF.

    Return the session, the oscillator's frequency at the end of the hold and the divider edges.
    """
    session = melbench.Session(loop_deck(folder, vdd, band, vlock, stop, max_step), folder, name)
    session.save(vectors)
    session.run_until(HOLD_OFF, first=True)
    table = session.table("held.txt", HELD_VECTORS, ["ref", "fb", "clkd"])
    clock = measure.crossings(table["time"], table["clkd"], vdd / 2)
    late = clock[(clock > HOLD_OFF - AVERAGE_SPAN) & (clock <= HOLD_OFF)]
    if late.size < 20:
        session.close()
        raise melbench.BenchError(f"{name}: the oscillator gave {late.size} cycles at the end of the hold")
    frequency = (late.size - 1) / (late[-1] - late[0])
    return session, frequency, measure.crossings(table["time"], table["fb"], vdd / 2)


def join_reference(session, vdd, fb_edges, offset, stop, step_at=None, step=0.0):
    """Release the held loop onto the reference and run it to stop.

    The detector holds a dn state from the divider edges that came while the reference was
    withheld, so the first reference edge comes PRIME after the next divider edge to clear it with
    the pump still held; its passage through the reference buffer gives the buffer's delay. The
    train that follows reaches the detector offset before the divider's edges, and its edges from
    step_at on come step later. Return the reference source's edges and the release time.
    """
    predicted = predict_edges(fb_edges, HOLD_OFF + 1e-9)
    first = predicted[0] + PRIME
    release = first + 2e-9
    session.send(f"alter @vprime[pulse] = {pulse(vdd, first, PERIOD / 2, 2 * PARKED)}",
                 f"alter @vhold[pulse] = {pulse(vdd, release + 25e-12, PARKED, 2 * PARKED, low=vdd, high=0.0, edge=50e-12)}")
    session.run_until(first + 1e-9)
    table = session.table("joined.txt", HELD_VECTORS, ["ref", "fb", "clkd"])
    delay = buffer_delay([first], measure.crossings(table["time"], table["ref"], vdd / 2))
    seen = measure.crossings(table["time"], table["fb"], vdd / 2)
    seen = seen[seen > HOLD_OFF + 1e-9]
    if seen.size < 1 or abs(seen[0] - predicted[0]) > PREDICTION_TOLERANCE:
        session.close()
        raise melbench.BenchError("the divider left its predicted edge after the hold by "
                                  f"{(seen[0] - predicted[0]) * 1e12 if seen.size else float('nan'):.2f} ps")
    print(f"loop: divider edge after the hold {(seen[0] - predicted[0]) * 1e12:+.3f} ps from its prediction, "
          f"reference buffer {delay * 1e12:.1f} ps", flush=True)

    # Place the train on the held divider's period, and delay it at the step between two edges
    period = predicted[1] - predicted[0]
    start = seen[0] + period - delay - offset
    train = start + PERIOD * np.arange(int((stop - start) / PERIOD) + 1)
    session.send(f"alter @vtrain[pulse] = {pulse(vdd, start, PERIOD / 2, PERIOD)}")
    if step_at is not None:
        late = int(np.searchsorted(train, step_at))
        session.run_until(train[late] - 1e-9)
        session.send(f"alter @vtrain[pulse] = {pulse(vdd, start + step, PERIOD / 2, PERIOD)}")
        train[late:] += step
    session.run_until(stop)
    return np.concatenate(([first], train[train < stop - 1e-9])), release


def trim(folder, vdd, band, levels, curve, vectors):
    """Start the loop runs with the pump held until the oscillator runs at the target at the release.

    The first preset comes from the 50-point map corrected by the trap factor of the coarse step.
    A run whose held frequency is off ends at the release and the next starts from a trimmed preset.
    """
    factor = trap_factor(COARSE_STEP) / trap_factor(MAP_STEP)
    if not curve[0] * factor <= TARGET <= curve[-1] * factor:
        raise melbench.BenchError(f"the band does not reach {TARGET / 1e9:.4f} GHz at 16 points a cycle")
    vlock = float(np.interp(TARGET, curve * factor, levels))
    kvco = np.gradient(curve, levels)
    trials = []
    for attempt in range(1, TRIMS + 1):
        session, frequency, fb_edges = held_start(folder, vdd, band, vlock, STOP, COARSE_STEP, vectors,
                                                  f"loop{attempt}")
        trials.append((vlock, frequency))
        print(f"loop: trial {attempt}: preset {vlock:.4f} V, held loop at {frequency / 1e9:.5f} GHz", flush=True)
        if abs(frequency - TARGET) < FREQUENCY_TOLERANCE:
            break
        if attempt == TRIMS:
            print(f"loop: the held loop is not within tolerance after {TRIMS} trials", flush=True)
            break
        session.close()

        # Take the gain from the last two trials once they differ enough
        gain = float(np.interp(vlock, levels, kvco)) * factor
        if len(trials) > 1 and abs(trials[-1][0] - trials[-2][0]) > 2e-3:
            gain = float(np.clip((trials[-1][1] - trials[-2][1]) / (trials[-1][0] - trials[-2][0]),
                                 0.5 * gain, 2 * gain))
        vlock += (TARGET - frequency) / gain
    return session, vlock, fb_edges, trials


def whole_loop(folder, vdd, band, levels, curve):
    """Run the whole transistor loop with its phase step and return its figures and error record."""
    vectors = ["v(xana.refb)", "v(xana.fb)", "v(xana.clkd)", "v(xana.vcp)", "i(vdd)"]
    session, vlock, fb_edges, trials = trim(folder, vdd, band, levels, curve, vectors)
    held_frequency = trials[-1][1]
    mapped = float(np.interp(vlock, levels, curve))
    print(f"loop: whole loop preset {vlock:.4f} V, where the 50-point map gives {mapped / 1e9:.5f} GHz "
          f"and the 16-point held loop {held_frequency / 1e9:.5f} GHz", flush=True)

    # Fit the model's tuning to the held loop: its frequency at the preset, with the map's gain
    # scaled by the trials' own gain where they moved the preset far enough to measure it
    kvco = float(np.interp(vlock, levels, np.gradient(curve, levels)))
    loop_kvco = kvco * trap_factor(COARSE_STEP) / trap_factor(MAP_STEP)
    spread = max(trials, key=lambda trial: abs(trial[0] - vlock))
    if abs(spread[0] - vlock) > 0.02:
        loop_kvco = (spread[1] - held_frequency) / (spread[0] - vlock)
    model_curve = held_frequency + (curve - mapped) * loop_kvco / kvco

    # Release the loop onto the reference, aligned on the held divider, with the phase step
    try:
        edges, release = join_reference(session, vdd, fb_edges, 0.0, STOP, STEP_AT, STEP)
        table = session.table("loop.txt", vectors, ["ref", "fb", "clkd", "vcp", "ivdd"])
    finally:
        session.close()
    ref_seen = measure.crossings(table["time"], table["ref"], vdd / 2)
    fb_seen = measure.crossings(table["time"], table["fb"], vdd / 2)
    clock = measure.crossings(table["time"], table["clkd"], vdd / 2)
    ref_seen = ref_seen[ref_seen > release]
    errors = measure.phase_errors(ref_seen, fb_seen)
    np.savetxt(folder / "errors.txt", np.column_stack([ref_seen, errors]), header="t_ref error")
    step_index = int(np.searchsorted(ref_seen, STEP_AT))
    print(f"loop: whole loop released at {release * 1e9:.1f} ns, first errors "
          + ", ".join(f"{error * 1e12:+.1f}" for error in errors[:5]) + " ps", flush=True)

    # Count the oscillator cycles of every divider cycle, and check the pump's answer to the step
    fb_inside = fb_seen[(fb_seen > release) & (fb_seen < clock[-1])]
    counts = measure.cycle_counts(clock, fb_inside)
    kicks = pump_kicks(table["time"], table["vcp"], ref_seen[step_index:step_index + TEN_CYCLES])
    sign_ok = measure.correction_sign_ok(errors[step_index:step_index + TEN_CYCLES], kicks)
    print(f"loop: whole loop, the pump moved vcp by {kicks * 1e3:+.1f} mV at the ten edges after the step",
          flush=True)
    print(f"loop: whole loop divider counts {int(counts.min())} to {int(counts.max())} over {counts.size} cycles",
          flush=True)

    figures = dict(
        band=band, vctrl_preset_v=vlock, kvco_mhz_v=loop_kvco / 1e6,
        residual_error_ps=measure.residual(errors, WINDOW) * 1e12,
        power_mw=measure.mean_power(table["time"], -table["ivdd"], vdd, STOP - 1e-6, STOP),
        count_errors=int(np.sum(counts != N)), correction_sign_ok=int(sign_ok),
        oscillator_offset_pct=100 * (mapped - held_frequency) / mapped)
    checks = dict(settled_before_step=measure.settled_before(errors, step_index, WINDOW, SETTLE_TOLERANCE),
                  settled_at_end=measure.settled(errors, WINDOW, SETTLE_TOLERANCE))
    model = dict(tuning=(list(levels), list(model_curve)), v0=vlock, hold_until=release,
                 reference_delay=edges[1] - PERIOD * np.floor(edges[1] / PERIOD) + PERIOD)
    return figures, checks, errors, step_index, model


# Two-run form: settling run

def settling_deck(folder, vdd, oscillator, vlock, edges, stop, release, control):
    """Return the settling-run deck: behavioural oscillator and dividers, bias, detector, pump and
    filter on transistors with the wire loads of the top level.

    The behavioural oscillator carries the control input that control_input measured on the
    transistor oscillator: its capacitance behind a resistor, the oscillator tuned from the
    capacitor node, and its DC current.
    """
    deck = melbench.preamble(folder, "melclk loop bench: settling run")
    deck += f"vdd vdd vss {vdd}\nvss vss 0 0\n"
    pins = {"park": 0, "win_clr": 0, "sel0": PUMP_SELECT & 1, "sel1": PUMP_SELECT >> 1}
    deck += static_inputs(pins, vdd)
    deck += enable_input(vdd)
    deck += hold_input(vdd, release)
    deck += reference_source(edges, vdd)
    deck += """xrefbuf ref_in vss vss vdd vdd refb sky130_fd_sc_hd__clkbuf_2
xbias en itail icp vdd vss bias
xpfd refb fb up upb dn dnb vdd vss pfd
xwin up dn win_clr phase_wide vdd vss lock_win
xcp up upb dn dnb vcp hold sel0 sel1 icp vdd vss cp
xlpf vcp vctrl park vdd vss lpf
cw_refb refb vss 15f
cw_fb fb vss 15f
cw_up up vss 5f
cw_dn dn vss 5f
cw_upb upb vss 5f
cw_dnb dnb vss 5f
cw_vcp vcp vss 10f
cw_vctrl vctrl vss 20f
cw_itail itail vss 20f
cw_icp icp vss 20f
ritail itail vss 5k
"""
    # Drive the detector from the behavioural divider through a kit buffer, as the reference is
    # driven, so that both detector inputs see gate edges
    k1, k2, k3, k4, k5 = oscillator["tuning"]
    lines, node = model_loop.control_input(dict(control_cap=control["c"], control_tau=control["tau"],
                                                control_leak=control["leak"]))
    deck += "".join(line + "\n" for line in lines)
    deck += f"noscillator {node} div phase vss oscillator\nxfbbuf div vss vss vdd vdd fb sky130_fd_sc_hd__clkbuf_2\n"
    deck += (f".model oscillator vco f0={oscillator['f0']:.9e} v0={oscillator['v0']:.9f} k1={k1:.9e}"
             f" k2={k2:.9e} k3={k3:.9e} k4={k4:.9e} k5={k5:.9e}\n"
             f"+ vmin={oscillator['vmin']:.6f} vmax={oscillator['vmax']:.6f} n={N}"
             f" phase0={oscillator['phase0']:.12f} vhigh={vdd} sharpness=60\n")
    levels = {pin: vdd * level for pin, level in pins.items()}
    levels.update({"hold": vdd, "en": 0.0, "vctrl": vlock, "vcp": vlock, "xlpf.vc1": vlock, node: vlock})
    deck += "".join(f".ic v({node})={value:.6f}\n" for node, value in levels.items())
    deck += OPTIONS + f".tran 10p {stop:.6e} 0 {SETTLING_STEP:.4e} uic\n"
    vectors = "v(refb) v(fb) v(vctrl)"
    deck += (f".control\npre_osdi {model_loop.OSDI / 'vco.osdi'}\nsave {vectors}\nrun\n"
             f"wrdata settling.txt {vectors}\n.endc\n.end\n")
    return deck


def settling_run(folder, vdd, levels, curve, vlock, control):
    """Run the settling run with its phase step and return its error record and the model's setting."""
    folder.mkdir(parents=True, exist_ok=True)
    model_loop.compile_models()
    values = model_loop.settings(dict(fref=FREF, n=N, tuning=(list(levels), list(curve)), v0=vlock,
                                      vdd=vdd, reference_delay=PERIOD))

    # Preset the filter so that it holds the fitted curve's lock point at the release. The pump's
    # start through en puts a fixed charge on the filter, so the first held run measures the
    # shift and the second, from the corrected preset, gives the divider's phase and the buffer's delay.
    lock = values["preset"]
    preset = lock
    probe = HOLD_OFF + LOOK_AHEAD - 2e-9
    trials = []
    for attempt in range(1, HELD_TRIALS + 1):
        melbench.run(settling_deck(folder, vdd, values, preset, [probe], HOLD_OFF + LOOK_AHEAD, 1.0, control),
                     folder, f"settling_hold{attempt}")
        table = melbench.read_table(folder / "settling.txt", ["ref", "fb", "vctrl"])
        held = float(np.interp(HOLD_OFF, table["time"], table["vctrl"]))
        print(f"loop: settling hold {attempt}: preset {preset:.5f} V, held vctrl {held:.5f} V, lock point of the "
              f"fitted curve {lock:.5f} V (map {vlock:.5f} V)", flush=True)
        trials.append((preset, held))
        if abs(held - lock) <= HELD_TOLERANCE:
            break
        slope = 1.0
        if len(trials) > 1 and abs(trials[-1][0] - trials[-2][0]) > 1e-5:
            slope = float(np.clip((trials[-1][1] - trials[-2][1]) / (trials[-1][0] - trials[-2][0]), 0.5, 2.0))
        preset += (lock - held) / slope
    if abs(held - lock) > HELD_TOLERANCE:
        raise melbench.BenchError(f"settling run holds vctrl {(held - lock) * 1e3:+.2f} mV from the lock point")
    fb_edges = measure.crossings(table["time"], table["fb"], vdd / 2)
    delay = buffer_delay([probe], measure.crossings(table["time"], table["ref"], vdd / 2))
    print(f"loop: settling run reference buffer {delay * 1e12:.1f} ps", flush=True)

    # Run the step
    edges, release = reference_after(fb_edges[fb_edges < probe], HOLD_OFF, delay, 0.0, STOP, STEP_AT, STEP)
    melbench.run(settling_deck(folder, vdd, values, preset, edges, STOP, release, control), folder, "settling")
    table = melbench.read_table(folder / "settling.txt", ["ref", "fb", "vctrl"])
    ref_seen = measure.crossings(table["time"], table["ref"], vdd / 2)
    fb_seen = measure.crossings(table["time"], table["fb"], vdd / 2)
    ref_seen = ref_seen[ref_seen > release]
    errors = measure.phase_errors(ref_seen, fb_seen)
    np.savetxt(folder / "settling_errors.txt", np.column_stack([ref_seen, errors]), header="t_ref error")
    step_index = int(np.searchsorted(ref_seen, STEP_AT))
    print("loop: settling run first errors " + ", ".join(f"{error * 1e12:+.1f}" for error in errors[:5]) + " ps",
          flush=True)
    figures = dict(residual_error_ps=measure.residual(errors, WINDOW) * 1e12)
    checks = dict(settled_before_step=measure.settled_before(errors, step_index, WINDOW, SETTLE_TOLERANCE),
                  settled_at_end=measure.settled(errors, WINDOW, SETTLE_TOLERANCE))
    model = dict(tuning=(list(levels), list(curve)), v0=vlock, hold_until=release,
                 reference_delay=edges[1] - PERIOD * np.floor(edges[1] / PERIOD) + PERIOD,
                 control_cap=control["c"], control_tau=control["tau"], control_leak=control["leak"])
    return figures, checks, errors, step_index, model


# Two-run form: ten reference cycles on transistors

def ten_cycles(folder, vdd, band, vlock):
    """Run ten reference cycles of the whole transistor loop at 50 points a cycle, started in lock
    with the divider TEN_OFFSET behind the reference, and return the count and sign figures."""
    folder.mkdir(parents=True, exist_ok=True)
    vectors = ["v(xana.refb)", "v(xana.fb)", "v(xana.clkd)", "v(xana.vcp)"]
    stop = HOLD_OFF + (TEN_CYCLES + 4) * PERIOD
    session, _, fb_edges = held_start(folder, vdd, band, vlock, stop, FINE_STEP, vectors, "ten")

    # Release the pump after the first reference edge and record ten cycles
    try:
        predicted = predict_edges(fb_edges, HOLD_OFF + 1e-9)
        end = predicted[1] + TEN_CYCLES * PERIOD + 2e-9
        edges, release = join_reference(session, vdd, fb_edges, TEN_OFFSET, end)
        table = session.table("loop.txt", vectors, ["ref", "fb", "clkd", "vcp"])
    finally:
        session.close()
    ref_seen = measure.crossings(table["time"], table["ref"], vdd / 2)
    fb_seen = measure.crossings(table["time"], table["fb"], vdd / 2)
    clock = measure.crossings(table["time"], table["clkd"], vdd / 2)
    ref_seen = ref_seen[ref_seen > release][:TEN_CYCLES + 1]
    if ref_seen.size < TEN_CYCLES + 1:
        raise melbench.BenchError(f"ten-cycle run: {ref_seen.size} reference edges after the release")
    errors = measure.phase_errors(ref_seen, fb_seen)[:TEN_CYCLES]
    fb_inside = fb_seen[(fb_seen > ref_seen[0] - 0.5 * PERIOD) & (fb_seen < ref_seen[-1] + 0.5 * PERIOD)]
    counts = measure.cycle_counts(clock, fb_inside)[:TEN_CYCLES]
    for cycle, (error, count) in enumerate(zip(errors, counts), start=1):
        print(f"loop: ten-cycle run, reference cycle {cycle:2d}: divider count {int(count)}, "
              f"error {error * 1e12:+.1f} ps", flush=True)
    kicks = pump_kicks(table["time"], table["vcp"], ref_seen[:TEN_CYCLES])
    sign_ok = measure.correction_sign_ok(errors, kicks)
    print(f"loop: ten-cycle run, the pump moved vcp by {kicks * 1e3:+.1f} mV at the ten reference edges", flush=True)
    return dict(count_errors=int(np.sum(counts != N)), correction_sign_ok=int(sign_ok))


# Comparison with the behavioural model

def model_step(folder, vdd, model, pump, elements):
    """Run the behavioural loop with the same step and return its error record and step index."""
    icp_up, icp_dn = pump
    model_ref, model_errors = model_loop.run_loop(dict(
        fref=FREF, n=N, icp_up=icp_up, icp_dn=icp_dn, vdd=vdd, step_at=STEP_AT,
        step=STEP, stop=STOP, initial_error=0.0, **model, **elements), folder / "model")
    np.savetxt(folder / "model_errors.txt", np.column_stack([model_ref, model_errors]), header="t_ref error")
    return model_errors, int(np.searchsorted(model_ref, STEP_AT))


def report(run, description, figures, checks=None):
    """Print a run's figures under the name of the run that made them."""
    print(f"loop: figures of the {run} run ({description}):", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    failed = [name for name, passed in (checks or {}).items() if not passed]
    for name in failed:
        print(f"loop: the {run} run fails {name.replace('_', ' ')}", flush=True)
    return not failed


def main(forms):
    started = time.time()
    corner = melbench.corner()
    vdd = corner["vdd"]
    folder = melbench.work_dir("loop")
    whole = corner["name"] in WHOLE_LOOP_CORNERS

    # Take one copy of the leaf netlists for every run, because a held run and the run that
    # follows it must simulate the same cells
    os.environ.setdefault("SIGNOFF_NETLIST", str(melbench.netlist(folder)))
    print(f"loop: corner {corner['name']}, N = {N}, target {TARGET / 1e9:.4f} GHz, "
          f"{'both forms' if forms else 'whole loop' if whole else 'two-run form'}; pump held to "
          f"{HOLD_OFF * 1e6:.2f} us, {STEP * 1e9:.1f} ns step at {STEP_AT * 1e6:.2f} us, stop {STOP * 1e6:.2f} us",
          flush=True)

    # Measure the oscillator, pump and filter at this corner
    band, levels, curve, vlock = tuning(folder, vdd)
    kvco = float(np.interp(vlock, levels[:-1] + np.diff(levels) / 2, np.diff(curve) / np.diff(levels)))
    print(f"loop: band {band}, vctrl {vlock:.4f} V on the 50-point map, Kvco {kvco / 1e6:.1f} MHz/V", flush=True)
    pump = pump_currents(folder / "pump", vdd, vlock)
    print(f"loop: pump up {pump[0] * 1e6:.1f} uA, dn {pump[1] * 1e6:.1f} uA", flush=True)
    elements = filter_values(folder / "filter", vdd)
    print("loop: filter " + ", ".join(f"{key} {value:.4g}" for key, value in elements.items()), flush=True)
    ok = True

    # Run the whole transistor loop at the corners where it fits its time
    if whole or forms:
        figures, checks, errors, index, model = whole_loop(folder, vdd, band, levels, curve)

        # Give the model the oscillator's control input as the whole loop simulates it
        control = control_input(folder / "control", vdd, band, model["v0"], max_step=COARSE_STEP)
        print(f"loop: control input at {model['v0']:.4f} V: {control['c'] * 1e12:.3f} pF, "
              f"{control['tau'] * 1e9:.2f} ns, {control['leak'] * 1e6:.3f} uA", flush=True)
        model.update(control_cap=control["c"], control_tau=control["tau"], control_leak=control["leak"])
        model_errors, model_index = model_step(folder, vdd, model, pump, elements)
        figures["step_error_pct"] = measure.step_error_pct(errors, model_errors, STEP, index, model_index)
        figures["icp_ua"] = (pump[0] + pump[1]) / 2e-6
        prefix = "whole_" if forms else ""
        ok &= report("whole-loop", "every block on transistors, 16 points a cycle",
                     {prefix + name: value for name, value in figures.items()}, checks)
        whole_errors, whole_index = errors, index

    # Run the two-run form elsewhere
    if not whole or forms:
        control = control_input(folder / "control", vdd, band, vlock, max_step=COARSE_STEP)
        print(f"loop: control input at {vlock:.4f} V: {control['c'] * 1e12:.3f} pF, "
              f"{control['tau'] * 1e9:.2f} ns, {control['leak'] * 1e6:.3f} uA", flush=True)
        figures, checks, errors, index, model = settling_run(folder / "settling", vdd, levels, curve, vlock, control)
        model_errors, model_index = model_step(folder / "settling", vdd, model, pump, elements)
        figures["step_error_pct"] = measure.step_error_pct(errors, model_errors, STEP, index, model_index)
        prefix = "settling_" if forms else ""
        ok &= report("settling", "behavioural oscillator and dividers, bias, detector, pump and filter on "
                     "transistors", {prefix + name: value for name, value in figures.items()}, checks)
        ten = ten_cycles(folder / "ten", vdd, band, vlock)
        prefix = "ten_" if forms else ""
        ok &= report("ten-cycle", "every block on transistors, 50 points a cycle, started in lock",
                     {prefix + name: value for name, value in ten.items()})
        if forms:
            report("whole-loop and settling", "the two forms' step responses",
                   dict(forms_agreement_pct=measure.step_error_pct(whole_errors, errors, STEP, whole_index, index)))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (cpu.ru_utime + cpu.ru_stime) / 60
    print(f"loop: cpu {cpu_minutes:.1f} min, wall {(time.time() - started) / 60:.1f} min", flush=True)
    print(f"cpu_minutes = {cpu_minutes:.2f}")
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main(forms=sys.argv[1:] == ["forms"]))
    except (melbench.BenchError, measure.MeasureError) as error:
        print(f"loop: {error}", flush=True)
        sys.exit(1)
