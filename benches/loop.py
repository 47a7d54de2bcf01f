"""melclk transistor loop bench"""
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import melbench  # noqa: E402
import measure  # noqa: E402
from model import loop as model_loop  # noqa: E402

FREF = 125e6
N = 25
PUMP_SELECT = 2
HOLD_OFF = 0.1e-6
STEP_AT = 0.5e-6
STEP = 0.5e-9
STOP = 2.5e-6
WINDOW = 20
SETTLE_TOLERANCE = 5e-12
DWELL = 12e-9
SETTLE = 3e-9

# The whole loop cannot run at 50 points a cycle in its CPU budget. It runs with a 20 ps step
# limit, which lowers the simulated oscillator frequency by about 1%, so every run that sets a
# preset uses the same options.
OPTIONS = ".option method=trap reltol=2e-3 bypass=1\n"
MAX_STEP = 20e-12
TRIMS = 4
FREQUENCY_TOLERANCE = 0.5e6
ALIGN_TOLERANCE = 20e-12
TUNE_LEVELS = (0.3, 0.6, 0.9, 1.2, 1.5)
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


def pwl_bits(pin, codes, dwell, start, vdd, edge=50e-12):
    """Return a PWL source that steps one band bit through a list of codes."""
    points = [(0.0, codes[0])]
    for index, code in enumerate(codes[1:], start=1):
        moment = start + index * dwell
        points += [(moment, points[-1][1]), (moment + edge, code)]
    text = " ".join(f"{moment:.4e} {vdd * level}" for moment, level in points)
    return f"vset_{pin} set_{pin} vss pwl({text})\nrset_{pin} set_{pin} {pin} 1k\n"


def oscillator_deck(folder, vdd, band_codes, vctrl_levels, start):
    """Return a deck of the oscillator, bias and buffer with their loads, stepping band or vctrl."""
    steps = max(len(band_codes), len(vctrl_levels))
    stop = start + steps * DWELL
    deck = melbench.preamble(folder, "melclk loop bench: oscillator with its loads")
    deck += f"vdd vdd vss {vdd}\nvss vss 0 0\n"
    deck += static_inputs({"en": 1, "p0": 1, "p1": 0, "p2": 0, "p3": 1}, vdd)
    for bit in range(4):
        deck += pwl_bits(f"b{bit}", [(code >> bit) & 1 for code in band_codes], DWELL, start, vdd)
    points = [(0.0, vctrl_levels[0])]
    for index, level in enumerate(vctrl_levels[1:], start=1):
        moment = start + index * DWELL
        points += [(moment, points[-1][1]), (moment + 0.5e-9, level)]
    deck += "vctrl vctrl vss pwl(" + " ".join(f"{t:.4e} {v}" for t, v in points) + ")\n"
    deck += "xbias en itail icp vdd vss bias\n"
    deck += "xvco gp gn vctrl b0 b1 b2 b3 itail vdd vss vco\n"
    deck += "xbuf gp gn clk_out clkd vdd vss cml2cmos\n"
    deck += "cw_gp gp vss 8f\ncw_gn gn vss 8f\ncw_clkd clkd vss 25f\n"
    deck += OUTPUT_LOAD
    deck += "ikick vss gp pwl(0 0 1n 0 1.1n 1m 1.3n 1m 1.4n 0)\n"
    deck += "ricp icp vss 10k\n"
    deck += OPTIONS + f".tran 10p {stop:.4e} 0 {MAX_STEP:.1e}\n"
    deck += ".control\nrun\nwrdata osc.txt v(gp)-v(gn)\n.endc\n.end\n"
    return deck, stop


def window_frequencies(folder, count, start):
    """Return the oscillator frequency in each dwell window of an oscillator run."""
    table = melbench.read_table(folder / "osc.txt", ["vd"])
    result = []
    for index in range(count):
        begin = start + index * DWELL + SETTLE
        end = start + (index + 1) * DWELL
        inside = (table["time"] >= begin) & (table["time"] <= end)
        result.append(measure.frequency(table["time"][inside], table["vd"][inside], 0.0, minimum_cycles=20))
    return np.array(result)


def measure_oscillator(folder, vdd, target):
    """Pick the band nearest the target at mid-rail and return its tuning curve."""
    start = 100e-9
    codes = list(range(16))
    mid = vdd / 2
    deck, _ = oscillator_deck(folder, vdd, codes, [mid], start)
    melbench.run(deck, folder, "osc_bands")
    band_map = window_frequencies(folder, len(codes), start)
    for code, value in enumerate(band_map):
        print(f"loop: band {code:2d} at mid-rail {value / 1e9:.4f} GHz", flush=True)
    band = int(np.argmin(np.abs(band_map - target)))

    levels = list(TUNE_LEVELS)
    deck, _ = oscillator_deck(folder, vdd, [band], levels, start)
    melbench.run(deck, folder, "osc_tune")
    curve = window_frequencies(folder, len(levels), start)
    for level, value in zip(levels, curve):
        print(f"loop: band {band} vctrl {level:.2f} V {value / 1e9:.4f} GHz", flush=True)
    if not (curve.min() <= target <= curve.max()):
        raise melbench.BenchError(f"band {band} does not reach {target / 1e9:.4f} GHz")
    if np.any(np.diff(curve) <= 0):
        raise melbench.BenchError(f"band {band} tuning curve is not monotonic")
    vlock = float(np.interp(target, curve, levels))
    return band, np.array(levels), curve, vlock


def pump_currents(folder, vdd, vlock):
    """Return the pump currents at the lock voltage from 3 ns pulses, and the servo's settled nodes."""
    width = 3e-9
    edge = 50e-12
    deck = melbench.preamble(folder, "melclk loop bench: pump currents")
    deck += f"vdd vdd vss {vdd}\nvss vss 0 0\n"
    deck += static_inputs({"en": 1, "sel0": PUMP_SELECT & 1, "sel1": PUMP_SELECT >> 1, "hold": 0}, vdd)
    deck += "xbias en itail icp vdd vss bias\nritail itail vss 5k\n"
    for name, start in (("up", 300e-9), ("dn", 600e-9)):
        deck += (f"v{name} {name} vss pulse(0 {vdd} {start:.4e} {edge} {edge} {width} 1)\n"
                 f"v{name}b {name}b vss pulse({vdd} 0 {start:.4e} {edge} {edge} {width} 1)\n")
    deck += "xcp up upb dn dnb vcp hold sel0 sel1 icp vdd vss cp\n"
    deck += f"vcp vcp vss {vlock}\n"
    deck += OPTIONS + ".tran 10p 610n 0 20p\n"
    deck += ".control\nrun\n"
    deck += "meas tran qidle integ i(vcp) from=280n to=290n\n"
    deck += "meas tran qup integ i(vcp) from=299n to=309n\n"
    deck += "meas tran qdn integ i(vcp) from=599n to=609n\n"
    deck += f"let iup = (qup - qidle) / {width}\nlet idn = (qidle - qdn) / {width}\nprint iup idn\n"
    deck += "let servo_trim = v(xcp.trim)[0]\nlet servo_dummy = v(xcp.vdum)[0]\nprint servo_trim servo_dummy\n"
    deck += ".endc\n.end\n"
    figures = melbench.run(deck, folder, "pump")
    missing = {"iup", "idn", "servo_trim", "servo_dummy"} - figures.keys()
    if missing:
        raise melbench.BenchError(f"pump run printed no {', '.join(sorted(missing))}")
    servo = {"xcp.trim": figures["servo_trim"], "xcp.vdum": figures["servo_dummy"]}
    return figures["iup"], figures["idn"], servo


def filter_values(folder, vdd):
    """Return the loop filter's element values fitted to its transistor-level transimpedance."""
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


def reference_edges(first_edge, step_at, step, stop):
    """Return the reference rising-edge times, delayed by step from step_at on."""
    period = 1 / FREF
    start_index = -int(np.floor(first_edge / period)) + 1
    edges = first_edge + period * np.arange(start_index, int(stop / period) + 2)
    edges = edges[(edges > 0.2e-9) & (edges < stop)]
    return np.where(edges >= step_at, edges + step, edges)


def reference_source(edges, vdd, edge=100e-12):
    """Return a PWL reference with real edges, high for half a period after each rising edge."""
    half = 0.5 / FREF
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (rise + half - edge / 2, vdd),
                   (rise + half + edge / 2, 0.0)]
    text = "\n+ ".join(f"{t:.6e} {v}" for t, v in points)
    return f"vrefsrc refsrc vss pwl(\n+ {text})\nrref refsrc ref_in 50\n"


def loop_deck(folder, vdd, band, vlock, servo, edges, stop, save_power):
    """Return the whole transistor loop deck with presets."""
    hold_levels = f"pwl(0 {vdd} {HOLD_OFF:.4e} {vdd} {HOLD_OFF + 50e-12:.4e} 0)"
    deck = melbench.preamble(folder, "melclk loop bench: transistor loop")
    deck += f"vdd vdd vss {vdd}\nvss vss 0 0\n"
    pins = {"en": 1, "park": 0, "win_clr": 0, "sel0": PUMP_SELECT & 1, "sel1": PUMP_SELECT >> 1}
    pins.update({f"b{index}": bit for index, bit in enumerate(bits(band, 4))})
    pins.update({f"p{index}": bit for index, bit in enumerate(bits(N - 16, 4))})
    deck += static_inputs(pins, vdd)
    deck += f"vset_hold set_hold vss {hold_levels}\n"
    deck += "rset_hold set_hold hold 1k\n"
    deck += reference_source(edges, vdd)
    deck += ("xana vdd vss ref_in clk_out clk_ctrl fb_div2 phase_wide b0 b1 b2 b3 p0 p1 p2 p3"
             " hold park sel0 sel1 en win_clr melclk_analog\n")
    deck += OUTPUT_LOAD
    deck += "ikick vss xana.gp pwl(0 0 1n 0 1.1n 1m 1.3n 1m 1.4n 0)\n"
    # Preset the filter at the lock voltage and the pump's servo at its settled state, because the
    # operating point can otherwise start the servo far from balance.
    deck += f".ic v(xana.vctrl)={vlock:.5f} v(xana.vcp)={vlock:.5f} v(xana.xlpf.vc1)={vlock:.5f}"
    deck += "".join(f" v(xana.{node})={value:.5f}" for node, value in servo.items()) + "\n"
    deck += OPTIONS + f".tran 10p {stop:.4e} 0 {MAX_STEP:.1e}\n"
    vectors = "v(xana.refb) v(xana.fb)" + (" i(vdd)" if save_power else "")
    deck += f".control\nsave {vectors}\nrun\nwrdata loop.txt {vectors}\n.endc\n.end\n"
    return deck


def hold_run(folder, vdd, band, vlock, servo, edges, name):
    """Run the loop deck up to the end of the pump hold and return the divider and detector edges."""
    melbench.run(loop_deck(folder, vdd, band, vlock, servo, edges, HOLD_OFF, False), folder, name)
    table = melbench.read_table(folder / "loop.txt", ["ref", "fb"])
    fb_edges = measure.crossings(table["time"], table["fb"], vdd / 2)
    fb_edges = fb_edges[fb_edges > 30e-9]
    if fb_edges.size < 7:
        raise melbench.BenchError(f"{name}: the divider gave {fb_edges.size} edges while the pump was held off")
    ref_edges = measure.crossings(table["time"], table["ref"], vdd / 2)
    if ref_edges.size < 2:
        raise melbench.BenchError(f"{name}: no reference edges reached the detector")
    return fb_edges, ref_edges


def main():
    started = time.time()
    corner = melbench.corner()
    vdd = corner["vdd"]
    folder = melbench.work_dir("loop")
    target = N * FREF
    print(f"loop: corner {corner['name']}, N = {N}, target {target / 1e9:.4f} GHz", flush=True)

    # Measure the oscillator, pump and filter at this corner
    band, levels, curve, vlock = measure_oscillator(folder, vdd, target)
    kvco = float(np.interp(vlock, levels[:-1] + np.diff(levels) / 2, np.diff(curve) / np.diff(levels)))
    print(f"loop: band {band}, vctrl preset {vlock:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V", flush=True)
    icp_up, icp_dn, servo = pump_currents(folder, vdd, vlock)
    print(f"loop: pump up {icp_up * 1e6:.1f} uA, dn {icp_dn * 1e6:.1f} uA", flush=True)
    elements = filter_values(folder, vdd)
    print("loop: filter " + ", ".join(f"{key} {value:.4g}" for key, value in elements.items()), flush=True)

    # Trim the preset and align the reference on the loop deck itself, with the pump held off.
    # The coarse step makes each run's oscillator phase depend on its stimulus, so every trial
    # uses the very reference of the final run.
    first_edge = 0.5 / FREF
    trials = []
    for attempt in range(1, TRIMS + 1):
        edges = reference_edges(first_edge, STEP_AT, STEP, STOP)
        fb_edges, ref_seen = hold_run(folder, vdd, band, vlock, servo, edges, f"hold{attempt}")
        frequency = N / np.mean(np.diff(fb_edges[-6:]))
        offset = (fb_edges[-1] - ref_seen[-1] + 0.5 / FREF) % (1 / FREF) - 0.5 / FREF
        trials.append((vlock, frequency))
        print(f"loop: trial {attempt}: held loop at {frequency / 1e9:.5f} GHz, divider edge "
              f"{offset * 1e12:+.1f} ps from the reference", flush=True)
        if abs(frequency - target) < FREQUENCY_TOLERANCE and abs(offset) < ALIGN_TOLERANCE:
            break
        vlock += (target - frequency) / kvco
        first_edge += fb_edges[-1] * frequency / target - fb_edges[-1] + offset
    else:
        print(f"loop: preset not within tolerance after {TRIMS} trials", flush=True)

    # Fit the model's tuning to the held loop: its frequency at the preset, and its gain
    # across the trials where they moved the preset far enough to measure it
    held_vlock, held_frequency = trials[-1]
    spread = max(trials, key=lambda trial: abs(trial[0] - held_vlock))
    loop_kvco = kvco
    if abs(spread[0] - held_vlock) > 0.02:
        loop_kvco = (spread[1] - held_frequency) / (spread[0] - held_vlock)
    shape = (curve - np.interp(held_vlock, levels, curve)) * loop_kvco / kvco
    model_curve = held_frequency + shape
    print(f"loop: gain on the held loop {loop_kvco / 1e6:.1f} MHz/V", flush=True)
    print(f"loop: preset {vlock:.4f} V", flush=True)

    # Run the whole loop with the phase step
    melbench.run(loop_deck(folder, vdd, band, vlock, servo, edges, STOP, True), folder, "loop")
    table = melbench.read_table(folder / "loop.txt", ["ref", "fb", "ivdd"])
    ref_seen = measure.crossings(table["time"], table["ref"], vdd / 2)
    fb_seen = measure.crossings(table["time"], table["fb"], vdd / 2)
    ref_seen = ref_seen[ref_seen > HOLD_OFF]
    errors = measure.phase_errors(ref_seen, fb_seen)
    step_index = int(np.searchsorted(ref_seen, STEP_AT))
    np.savetxt(folder / "errors.txt", np.column_stack([ref_seen, errors]), header="t_ref error")
    residual = measure.residual(errors, WINDOW)
    settled = measure.settled(errors, WINDOW, SETTLE_TOLERANCE)
    power = measure.mean_power(table["time"], -table["ivdd"], vdd, STOP - 1e-6, STOP)

    # Compare with the behavioural loop fitted to the measured blocks
    model_ref, model_errors = model_loop.run_loop(dict(
        fref=FREF, n=N, tuning=(list(levels), list(model_curve)), icp_up=icp_up, icp_dn=icp_dn,
        v0=vlock, vdd=vdd, hold_until=HOLD_OFF, step_at=STEP_AT, step=STEP, stop=STOP,
        reference_delay=edges[0], initial_error=0.0, **elements), folder / "model")
    np.savetxt(folder / "model_errors.txt", np.column_stack([model_ref, model_errors]), header="t_ref error")
    model_index = int(np.searchsorted(model_ref, STEP_AT))
    agreement = measure.step_error_pct(errors, model_errors, STEP, step_index, model_index)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (cpu.ru_utime + cpu.ru_stime) / 60
    print(f"loop: cpu {cpu_minutes:.1f} min, wall {(time.time() - started) / 60:.1f} min", flush=True)
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vlock:.4f}")
    print(f"kvco_mhz_v = {loop_kvco / 1e6:.2f}")
    print(f"icp_ua = {(icp_up + icp_dn) / 2e-6:.2f}")
    print(f"cpu_minutes = {cpu_minutes:.2f}")
    print(f"residual_error_ps = {residual * 1e12:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"step_error_pct = {agreement:.2f}")
    if not settled:
        print("loop: the phase error is still moving over the last two windows", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (melbench.BenchError, measure.MeasureError) as error:
        print(f"loop: {error}", flush=True)
        sys.exit(1)
