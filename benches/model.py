"""melclk model bench"""
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import loop as loop_bench  # noqa: E402
import measure  # noqa: E402
import melbench  # noqa: E402
import osc  # noqa: E402
from model import jitter, linear  # noqa: E402
from model import loop as model_loop  # noqa: E402

FREF = 125e6
TARGETS = {24: 3.0e9, 25: 3.125e9}
SETTINGS = (0, 1, 2, 3)
RESET_SETTING = 2
PHASES = 8

# Pump deck: first setting after the bias and servo start, then each later one after its change
PUMP_FIRST_SETTLE = 400e-9
PUMP_SETTLE = 150e-9
PUMP_PULSE = 3e-9
PUMP_GAP = 60e-9
PUMP_EDGE = 100e-12

# Fine steps only around each pulse and the idle charge before it, coarse ones while the servo settles
PUMP_FINE_STEP = 20e-12
PUMP_COARSE_STEP = 100e-12
PUMP_IDLE = (12e-9, 2e-9)
PUMP_FINE_BEFORE = 14e-9
PUMP_FINE_AFTER = 10e-9

# A reading is refused when the frequencies of the two halves of its window differ by more than this,
# or their swings by more than osc.SETTLE_TOLERANCE. After the osc bench's waits the halves differ by up to
# about 0.6 MHz at tt, and 30 ns after a change from band 15 to 7 by 10 MHz.
READING_TOLERANCE = 2e6
# A refused reading is taken again at the end of the session after its wait and this much more, at most
# REREADS times with the extra wait growing each time. At 1.89 V the first curve point after the map's
# last band can still drift by about 2 MHz, or its swing by 4%, after the osc bench's wait.
REREAD_WAIT = 100e-9
REREADS = 3
# Band and level changes of the map session start this long after the stop that ends a reading
CHANGE_DELAY = 10e-12
CHANGE_EDGE = 100e-12

# First swing check of the map and curve runs after en. The checks go on every 20 ns until the swing has
# settled, which at tt it has by 140 to 160 ns, so a later first check only adds start-up.
START_WINDOW = 160e-9

# Eight starting phases where the target sits nearest its end band (DR-4), one elsewhere
WORST_CASES = {("ss", 25), ("ff", 24)}

# A cold start ends once lock has been held this long (about 375 reference cycles)
COLD_HOLD = 3e-6

# The control input is read a second time at the lowest lock point when it lies this far below the nominal
CONTROL_SPREAD = 0.1

# Calibration cold and warming afterwards at the low supply (DR-6)
DRIFT_VDD = 1.71
DRIFT_TEMPERATURES = (-40, 125)
DRIFT_N = 24


def pump_window(vdd):
    """Return the bottom and top of the pump window."""
    return 0.3, vdd - 0.3


def window_levels(vdd):
    """Return the vctrl levels of the tuning curves: the pump window ends, mid-rail and between."""
    return list(np.linspace(*pump_window(vdd), 5))


def fit_shape(levels, curve, middle):
    """Return the cubic tuning polynomial (k1, k2, k3) about mid-rail and its mid-rail frequency."""
    levels = measure.series(levels, "levels", 4)
    curve = measure.series(curve, "curve", levels.size)
    if np.any(np.diff(curve) <= 0):
        raise measure.MeasureError("the tuning curve must rise with vctrl")
    fit = np.polyfit(levels - middle, curve, 3)[::-1]
    return float(fit[0]), tuple(float(k) for k in fit[1:])


def band_curve(fmid, shape, vctrl):
    """Return a band's frequency at vctrl from the measured reference curve, scaled by (f/fref)^3.

    shape holds the levels, the reference band's curve and its mid-rail frequency. Between the
    levels the curve is taken as straight, so no fit can bend it near the window ends.
    """
    levels, curve, reference = shape
    return fmid + (fmid / reference) ** 3 * (np.interp(vctrl, levels, curve) - reference)


def band_gain(fmid, shape, vctrl):
    """Return a band's gain at vctrl, interpolated between the slopes of the measured segments."""
    levels, curve, reference = shape
    centres = (levels[:-1] + levels[1:]) / 2
    slopes = np.diff(curve) / np.diff(levels)
    return (fmid / reference) ** 3 * np.interp(vctrl, centres, slopes)


def lock_points(map_mid, shape, bottom, top):
    """Return, per N, every band that reaches the target inside the window, at its own lock voltage.

    Each entry is (N, band, vctrl, gain in Hz/V), bands rising within each N.
    """
    points = []
    grid = np.linspace(bottom, top, 241)
    for n, target in TARGETS.items():
        reach = []
        for band, fmid in enumerate(map_mid):
            curve = band_curve(fmid, shape, grid)
            if curve[0] <= target <= curve[-1]:
                vlock = float(np.interp(target, curve, grid))
                reach.append((n, band, vlock, float(band_gain(fmid, shape, vlock))))
        if not reach:
            raise measure.MeasureError(f"no band reaches {target / 1e9:.4f} GHz inside the pump window")
        points += reach
    return points


def second_control_level(points, nominal):
    """Return the lowest lock point's vctrl where it lies more than CONTROL_SPREAD below nominal, else None."""
    lowest = min(vlock for _, _, vlock, _ in points)
    return lowest if lowest < nominal - CONTROL_SPREAD else None


def worst_dynamics(results):
    """Return the entries of the lowest and highest bandwidth and of the lowest phase margin.

    Each entry is a dict with n, band, setting, gain, bandwidth and margin.
    """
    if not results:
        raise measure.MeasureError("no lock point to judge")
    for entry in results:
        if not (np.isfinite(entry["bandwidth"]) and np.isfinite(entry["margin"])):
            raise measure.MeasureError(f"N = {entry['n']}, band {entry['band']}, setting {entry['setting']}: "
                                       "bandwidth or phase margin is not finite")
    return dict(lowest_bandwidth=min(results, key=lambda entry: entry["bandwidth"]),
                highest_bandwidth=max(results, key=lambda entry: entry["bandwidth"]),
                lowest_margin=min(results, key=lambda entry: entry["margin"]))


def pump_schedule():
    """Return (setting, change, up pulse, dn pulse) times and the stop time of the pump deck."""
    schedule = []
    change = 0.0
    for index, select in enumerate(SETTINGS):
        up = change + (PUMP_FIRST_SETTLE if index == 0 else PUMP_SETTLE)
        dn = up + PUMP_GAP
        schedule.append((select, change, up, dn))
        change = dn + 20e-9
    return schedule, change


def select_source(pin, bit, schedule, vdd):
    """Return a select pin driven through 1 kohm that follows the schedule with real edges."""
    points = [(0.0, vdd * ((schedule[0][0] >> bit) & 1))]
    for select, change, _, _ in schedule[1:]:
        level = vdd * ((select >> bit) & 1)
        if level != points[-1][1]:
            points += [(change, points[-1][1]), (change + PUMP_EDGE, level)]
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"vset_{pin} set_{pin} vss pwl({text})\nrset_{pin} set_{pin} {pin} 1k\n"


def fine_windows(schedule):
    """Return (start, stop) windows of fine steps: the idle charge and up pulse, then the dn pulse."""
    windows = []
    for _, _, up, dn in schedule:
        windows += [(up - PUMP_FINE_BEFORE, up + PUMP_FINE_AFTER), (dn - 2e-9, dn + PUMP_FINE_AFTER)]
    return windows


def window_source(windows):
    """Return a PWL control that is 1 V inside each window and 0 V outside, with 10 ps edges."""
    points = [(0.0, 0.0)]
    for start, stop in windows:
        points += [(start, 0.0), (start + 10e-12, 1.0), (stop, 1.0), (stop + 10e-12, 0.0)]
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"vfine fine vss pwl({text})\nnstep fine vss step_window\n"


def pump_currents(folder, vdd, vlock):
    """Return {setting: (up, dn)} in A at vcp = vlock, from 3 ns pulses in one run through every setting.

    The bias and the pump's servo start through en, and each setting's pulses come after the servo has
    settled from the select change.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schedule, stop = pump_schedule()
    deck = melbench.preamble(folder, "melclk model bench: pump currents at every setting")
    deck += f"vdd vdd vss {vdd}\nvss vss 0 0\n"
    deck += loop_bench.enable_input(vdd)
    deck += loop_bench.static_inputs({"hold": 0}, vdd)
    deck += select_source("sel0", 0, schedule, vdd) + select_source("sel1", 1, schedule, vdd)
    deck += "xbias en itail icp vdd vss bias\nritail itail vss 5k\n"

    # Drive up and dn through kit buffers, one pulse of each per setting
    for name, column in (("up", 2), ("dn", 3)):
        points = [(0.0, 0.0)]
        for entry in schedule:
            start = entry[column]
            points += [(start, 0.0), (start + 50e-12, vdd), (start + PUMP_PULSE, vdd),
                       (start + PUMP_PULSE + 50e-12, 0.0)]
        text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
        deck += f"v{name}src {name}src vss pwl({text})\n"
        deck += f"x{name} {name}src vss vss vdd vdd {name} sky130_fd_sc_hd__clkbuf_2\n"
        deck += f"x{name}b {name}src vss vss vdd vdd {name}b sky130_fd_sc_hd__inv_2\n"
    deck += "xcp up upb dn dnb vcp hold sel0 sel1 icp vdd vss cp\n"
    deck += f"vcp vcp vss {vlock}\n.ic v(vcp)={vlock}\n"
    deck += window_source(fine_windows(schedule))
    deck += f".model step_window step_window coarse={PUMP_COARSE_STEP:.3e} fine={PUMP_FINE_STEP:.3e}\n"
    deck += loop_bench.OPTIONS + f".tran 10p {stop:.6e} 0 {PUMP_COARSE_STEP:.3e} uic\n"

    # Take each pulse's charge against the idle charge just before it
    model_loop.compile_models()
    deck += f".control\npre_osdi {model_loop.OSDI / 'step_window.osdi'}\nrun\n"
    for select, _, up, dn in schedule:
        deck += f"meas tran qidle{select} integ i(vcp) from={up - PUMP_IDLE[0]:.6e} to={up - PUMP_IDLE[1]:.6e}\n"
        deck += f"meas tran qup{select} integ i(vcp) from={up - 1e-9:.6e} to={up + 9e-9:.6e}\n"
        deck += f"meas tran qdn{select} integ i(vcp) from={dn - 1e-9:.6e} to={dn + 9e-9:.6e}\n"
        deck += (f"let iup{select} = (qup{select} - qidle{select}) / {PUMP_PULSE}\n"
                 f"let idn{select} = (qidle{select} - qdn{select}) / {PUMP_PULSE}\n"
                 f"print iup{select} idn{select}\n")
    deck += ".endc\n.end\n"
    figures = melbench.run(deck, folder, "pumps")
    currents = {}
    for select in SETTINGS:
        missing = {f"iup{select}", f"idn{select}"} - figures.keys()
        if missing:
            raise melbench.BenchError(f"pump run printed no {', '.join(sorted(missing))}")
        currents[select] = (figures[f"iup{select}"], figures[f"idn{select}"])
    return currents


def reading(time, differential, stop):
    """Return the frequency and swing read over osc.MEASURE before stop, after a check that it has settled.

    The check compares the frequency and swing of the window's two halves.
    """
    time, differential = measure.waveform(time, differential, "oscillator record")
    inside = (time >= stop - osc.MEASURE) & (time <= stop)
    if np.count_nonzero(inside) < 2 or time[inside][-1] < stop - osc.STEP:
        raise measure.MeasureError(f"no record over the reading that ends at {stop * 1e9:.3f} ns")
    swing = np.ptp(differential[inside]) / 2
    if swing < osc.MIN_SWING:
        raise measure.MeasureError(f"no oscillation in the reading that ends at {stop * 1e9:.3f} ns")
    middle = stop - osc.MEASURE / 2
    halves = []
    for first, last in ((stop - osc.MEASURE, middle), (middle, stop)):
        part = (time >= first) & (time <= last)
        halves.append((measure.frequency(time[part], differential[part], 0.0, minimum_cycles=osc.MEASURE_CYCLES // 2),
                       np.ptp(differential[part]) / 2))
    drift = halves[1][0] - halves[0][0]
    if abs(drift) > READING_TOLERANCE or abs(halves[1][1] - halves[0][1]) > osc.SETTLE_TOLERANCE * swing:
        raise measure.MeasureError(f"reading at {stop * 1e9:.3f} ns not settled: halves {halves[0][0] / 1e9:.5f} "
                                   f"and {halves[1][0] / 1e9:.5f} GHz, swing {halves[0][1]:.3f} and "
                                   f"{halves[1][1]:.3f} V")
    frequency = measure.frequency(time[inside], differential[inside], 0.0, minimum_cycles=osc.MEASURE_CYCLES)
    return frequency, swing, drift


def settle_after(previous, point):
    """Return the osc bench's wait after a move from one (band, level) point to the next."""
    return osc.settle_time(abs(point[1] - previous[1]), bin(point[0] ^ previous[0]).count("1"))


class MapSession:
    """The oscillator of the osc bench's runs in one interactive ngspice session.

    The band map and the curves of the bands nearest the targets are read in the same run, so the
    oscillator starts once. Band pins and vctrl are pulse sources that move between readings, and a
    step limit holds osc.COARSE_STEP except over each reading's lead and window at osc.STEP.
    """

    VECTORS = ["v(gp)", "v(gn)"]

    def __init__(self, folder, vdd, band, level):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.point = (band, level)
        self.now = 0.0
        self.worst_drift = 0.0
        deck = melbench.preamble(self.folder, "melclk model bench: band map and tuning curves")
        deck += f"Vdd vdd 0 {vdd:g}\nVddb vddb 0 {vdd:g}\nVddl vddl 0 {vdd:g}\n"
        deck += f"Ven ens 0 pwl(0 0 {osc.EN_TIME:g} 0 {osc.EN_TIME + 100e-12:g} {vdd:g})\nRen ens en 1k\n"
        deck += "Xbias en itail icp vddb 0 bias\nXcp icp icp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1\n"
        deck += f"Vc vcs 0 pulse({self.pulse(level, level, 1.0)[2:-2]})\nRc vcs vctrl 1k\nCc vctrl 0 2p\n"
        for bit, value in enumerate(osc.band_bits(band)):
            deck += f"Vb{bit} b{bit}s 0 pulse({self.pulse(value * vdd, value * vdd, 1.0)[2:-2]})\nRb{bit} b{bit}s b{bit} 1k\n"
        deck += "Xv gp gn vctrl b0 b1 b2 b3 itail vdd 0 vco\nCseed gp 0 1f\n"
        deck += "Xbuf gp gn clk clkd vddl 0 cml2cmos\nCout clk 0 107f\nCdiv clkd 0 50f\n"
        deck += f"Vfine fine 0 dc 0\nNstep fine 0 osc_step\n"
        deck += f".model osc_step step_window coarse={osc.COARSE_STEP:g} fine={osc.STEP:g}\n"
        deck += f".option klu method=trap\n.tran {osc.STEP:g} 1 0 {osc.COARSE_STEP:g}\n"
        deck += f".control\npre_osdi {osc.compile_step_limit(self.folder)}\n.endc\n.end\n"
        self.session = melbench.Session(deck, self.folder, "map")
        self.session.save(self.VECTORS)

    @staticmethod
    def pulse(low, high, start):
        """Return a pulse vector that moves from low to high over CHANGE_EDGE from start and stays."""
        return (f"[ {low:.6g} {high:.6g} {start:.12e} {CHANGE_EDGE:.3e} {CHANGE_EDGE:.3e} 1 2 ]")

    def table(self):
        table = self.session.table("map.txt", self.VECTORS, ["gp", "gn"])
        keep = np.concatenate(([True], np.diff(table["time"]) > 0))
        return table["time"][keep], (table["gp"] - table["gn"])[keep]

    def start(self, window):
        """Run from en until the swing has settled, as the osc bench's coarse start does; return its time."""
        first_check = osc.EN_TIME + window
        self.session.run_until(first_check - osc.START_FINE, first=True)
        self.session.send("alter vfine dc = 1")
        at = first_check
        for _ in range(osc.START_CHECKS + 1):
            self.session.run_until(at)
            time, differential = self.table()
            if osc.settled(time, differential, time[-1]):
                self.session.send("alter vfine dc = 0")
                self.now = float(time[-1])
                return self.now - osc.EN_TIME
            at += osc.CHECK_STEP
        raise melbench.BenchError(f"map session: band {self.point[0]} did not settle {at * 1e9:.0f} ns after en")

    def move(self, point):
        """Move the band pins and vctrl to point from CHANGE_DELAY after now; return when the change starts."""
        change = self.now + CHANGE_DELAY
        band, level = point
        commands = []
        for bit, (new, old) in enumerate(zip(osc.band_bits(band), osc.band_bits(self.point[0]))):
            if new != old:
                commands.append(f"alter @vb{bit}[pulse] = {self.pulse(old * self.vdd, new * self.vdd, change)}")
        if level != self.point[1]:
            commands.append(f"alter @vc[pulse] = {self.pulse(self.point[1], level, change)}")
        if commands:
            self.session.send(*commands)
        self.point = point
        return change

    def sweep(self, points, extra=0.0):
        """Run each point after its wait and over its lead and window at osc.STEP; return (point, stop) pairs."""
        stops = []
        for point in points:
            settle = settle_after(self.point, point) + extra
            stop = self.move(point) + settle + osc.MEASURE
            self.session.run_until(stop - osc.MEASURE - osc.FINE_LEAD)
            self.session.send("alter vfine dc = 1")
            self.session.run_until(stop)
            self.session.send("alter vfine dc = 0")
            self.now = stop
            stops.append((point, stop))
        return stops

    def readings(self, stops):
        """Return {(band, level): frequency} of the swept points, each after its settled check.

        A point whose reading is refused is swept again with a longer wait, up to REREADS times.
        """
        values = {}
        for attempt in range(REREADS + 1):
            time, differential = self.table()
            refused = []
            for point, stop in stops:
                try:
                    frequency, swing, drift = reading(time, differential, stop)
                except measure.MeasureError as error:
                    if attempt == REREADS:
                        raise
                    print(f"model: band {point[0]} at {point[1]:.3f} V read again, {error}", flush=True)
                    refused.append(point)
                    continue
                values[point] = frequency
                self.worst_drift = max(self.worst_drift, abs(drift))
            if not refused:
                return values
            stops = self.sweep(refused, extra=REREAD_WAIT * (attempt + 1))

    def close(self):
        self.session.close()


class SessionClock(melbench.CpuClock):
    """The bench's CPU clock, with the CPU of a running ngspice session counted as it goes."""

    process = None

    def now(self):
        own = resource.getrusage(resource.RUSAGE_SELF)
        return own.ru_utime + own.ru_stime + melbench.children_cpu(self.process)


def map_and_curves(folder, vdd, middle, levels, clock):
    """Read the band map at mid-rail and the curves of the bands nearest the targets in one session.

    Return the map, the curve bands and their curves (bands, levels).
    """
    levels = [float(level) for level in levels]
    session = MapSession(folder, vdd, 0, middle)
    clock.process = session.session.process
    try:
        started = session.start(START_WINDOW)
        if started > START_WINDOW * 1.001:
            print(f"model: map session swing settled {started * 1e9:.0f} ns after en, after the first check at "
                  f"{START_WINDOW * 1e9:.0f} ns", flush=True)
        map_points = [(band, middle) for band in range(osc.BANDS)]
        map_values = session.readings(session.sweep(map_points))
        map_mid = np.array([map_values[point] for point in map_points])
        clock.stage("band map")

        # Sweep the curves in the order of the osc bench's runs. Their first move, from the map's last band to the
        # lowest level, steps vctrl by more than osc.LARGE_STEP and so waits as long as a start's first band change.
        nearest = sorted({int(np.argmin(np.abs(map_mid - target))) for target in TARGETS.values()})
        curve_values = session.readings(session.sweep(osc.sweep_order(nearest, levels)))
        curves = np.array([[curve_values[(band, level)] for level in levels] for band in nearest])
        for band, curve in zip(nearest, curves):
            print(f"model: band {band} at mid-rail {np.interp(middle, levels, curve) / 1e9:.4f} GHz in the curves, "
                  f"{map_mid[band] / 1e9:.4f} GHz in the map", flush=True)
        print(f"model: map session readings settled, halves within {session.worst_drift / 1e6:.3f} MHz", flush=True)
    finally:
        session.close()
        clock.process = None
    osc.check_log(folder, "map")
    clock.stage("tuning curves")
    return map_mid, nearest, curves


def control_params(control):
    """Return the loop parameters of the oscillator's control input measured in the kick run."""
    return dict(control_cap=control["cap"], control_tau=control["tau"], control_leak=control["leak"])


def control_at(controls, vctrl):
    """Return the control input at vctrl, straight between the readings and held beyond them."""
    levels = [reading["vctrl"] for reading in controls]
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise measure.MeasureError("control input readings need rising, distinct vctrl levels")
    return {key: float(np.interp(vctrl, levels, [reading[key] for reading in controls]))
            for key in ("cap", "tau", "leak")}


def dynamics(n, gain, currents, elements, control):
    """Return bandwidth (Hz) and phase margin (deg) of the linear loop at one lock point and setting."""
    response = linear.linear_response(dict(fref=FREF, n=n, tuning=(gain,), icp_up=currents[0],
                                           icp_dn=currents[1], **elements, **control_params(control)))
    return response.bandwidth, response.phase_margin


def jitter_budget(folder, vdd, corner, n, band, vlock, gain, currents, elements, isf, clock):
    """Estimate the integrated jitter at one lock point from its kick run and print each term."""
    print(f"model: jitter at N = {n}, band {band}, vctrl {vlock:.3f} V; {jitter.ESTIMATE_NOTE}", flush=True)
    carrier = isf["frequency"]
    rms = np.sqrt(isf["coefficients"][0] ** 2 + 0.5 * np.sum(isf["coefficients"][1:] ** 2))
    print(f"model: impulse sensitivity from {len(isf['phases'])} kicks: rms {rms:.4g} rad/C, "
          f"scatter about its fit {isf['scatter']:.3g} rad/C, carrier {carrier / 1e9:.4f} GHz, "
          f"swing {isf['swing']:.3f} V", flush=True)
    weights = jitter.fourier_value(isf["coefficients"], isf["points"])
    freq, thermal, low = jitter.oscillator_noise(folder / "osc_noise", vdd, band, vlock, isf["bias"], carrier)
    white, flicker = jitter.oscillator_phase_noise(freq, weights, thermal, low)
    clock.stage("oscillator noise")

    # Pump noise, on for the reset overlap of each cycle and off for the rest
    on, off = jitter.pump_noise(folder / "pump_noise", vdd, vlock, RESET_SETTING, freq)
    # Take the overlap as the detector's 150 ps design reset delay, which this bench does not measure
    icp = 0.5 * (currents[0] + currents[1])
    duty = 150e-12 * FREF
    pump = (2 * np.pi / icp) ** 2 * (duty * on + (1 - duty) * off)
    clock.stage("pump noise")

    # Filter resistors at vctrl, checked against the hand values of the fitted elements
    filter_noise = jitter.filter_noise_simulated(folder / "filter_noise", vdd, freq)
    hand = jitter.filter_noise(freq[:1], temperature=corner["temp"], **elements)
    print(f"model: filter noise at vctrl, 10 kHz: {np.sqrt(filter_noise[0]) * 1e9:.2f} nV/rtHz simulated, "
          f"{np.sqrt(hand['r1'][0] + hand['r3'][0]) * 1e9:.2f} nV/rtHz from 4kTR of the fitted R1 and R3",
          flush=True)
    filter_phase = (gain / freq) ** 2 * filter_noise
    clock.stage("filter noise")

    # Edge noise of the buffer, and the divider and detector scaled from it per stage
    slope = 2 * np.pi * carrier * isf["swing"]
    common_mode = float(np.mean(isf["bias"]))
    edges = jitter.buffer_edge_jitter(folder / "buffer_noise", vdd, common_mode, slope, carrier)
    stage = edges["clkd"] if "clkd" in edges else edges["clk_out"]
    output_stage = edges["clk_out"] if "clk_out" in edges else edges["clkd"]
    clock.stage("buffer noise")
    print("model: buffer edge jitter " + ", ".join(f"{node} {value * 1e15:.1f} fs" for node, value in edges.items())
          + f"; divider and detector edges are taken as {jitter.DIVIDER_STAGES} and "
          f"{jitter.DETECTOR_INPUTS} stages of the buffer's figure, because their dynamic cells have no "
          "static bias point at the edge", flush=True)
    divider = jitter.sampled_edge_noise(stage * np.sqrt(jitter.DIVIDER_STAGES), FREF, FREF)
    detector = jitter.sampled_edge_noise(stage * np.sqrt(jitter.DETECTOR_INPUTS), FREF, FREF)
    buffer = jitter.sampled_edge_noise(output_stage, carrier, carrier)
    reference = 2 * 10 ** (jitter.REFERENCE_FLOOR_DBC / 10)

    values = model_loop.settings(dict(fref=FREF, n=n, tuning=(gain,), icp_up=currents[0], icp_dn=currents[1],
                                      **elements, **control_params(isf["control"])))
    terms = jitter.budget(values, freq, {
        "reference": ("reference", reference),
        "pump": ("reference", pump),
        "detector": ("reference", detector),
        "divider": ("reference", divider),
        "oscillator thermal": ("oscillator", white),
        "oscillator flicker": ("oscillator", flicker),
        "filter": ("oscillator", filter_phase),
        "buffer": ("output", buffer),
    })
    total = 0.0
    for name, spectrum in terms.items():
        value = jitter.integrated_jitter(freq, spectrum, n * FREF)
        total += value ** 2
        print(f"jitter_{name.replace(' ', '_')}_ps = {value * 1e12:.4f}")
    at_1mhz = 10 * np.log10(np.interp(1e6, freq, white + flicker) / 2)
    print(f"model: free-running oscillator L(1 MHz) = {at_1mhz:.1f} dBc/Hz (estimate)", flush=True)
    print(f"oscillator_l1mhz_dbc = {at_1mhz:.2f}")
    np.savetxt(folder / "phase_noise.txt", np.column_stack([freq] + list(terms.values())),
               header="frequency " + ",".join(terms))
    jitter.plot(freq, terms, folder / "phase_noise.png",
                f"Phase noise by source at {corner['name']}, N = {n} (estimate)")
    clock.stage("jitter budget")
    return float(np.sqrt(total))


def cold_starts(folder, corner, map_mid, fref_band, tuning, middle, low, high, currents, elements, control):
    """Run the cold starts with the logic and print each lock time; return False on a failed case."""
    ok = True
    for n in TARGETS:
        count = PHASES if (corner["name"], n) in WORST_CASES else 1
        sequences, phases = set(), []
        for index, start_phase in enumerate(model_loop.start_phases(count)):
            params = dict(fref=FREF, n=n, bands=tuple(map_mid), fref_band=fref_band, v0=middle, tuning=tuning,
                          vmin=low, vmax=high, icp_up=currents[0], icp_dn=currents[1], vdd=corner["vdd"],
                          start_phase=start_phase, max_step=1e-9, hold_after_lock=COLD_HOLD, **elements,
                          **control_params(control))
            name = f"N = {n}, oscillator phase {index}/{count}"
            try:
                run = model_loop.run_cold_start(params, folder / f"cold{n}_{index}")
            except (melbench.BenchError, measure.MeasureError) as error:
                print(f"model: cold start {name} failed: {error}", flush=True)
                ok = False
                continue
            search = run.search
            sequences.add(search.counts)
            phases.append(search.phase)
            print(f"model: cold start {name}: fb_div2 at {search.phase:.1f} deg of its period at the reference "
                  f"edge that opens the first count window ({(search.opening - run.started) * 1e6:.3f} us after "
                  f"the enable write); counts " + ", ".join(f"{value} on band {band}" for value, band
                                                            in zip(search.counts, search.bands))
                  + f" (target {model_loop.SEARCH_TARGET})", flush=True)
            if run.lock is None:
                print(f"model: cold start {name}: no lock within {model_loop.COLD_DEFAULTS['stop'] * 1e6:.0f} us",
                      flush=True)
                ok = False
                continue
            settled = "never" if run.settled is None else f"{(run.settled - run.started) * 1e6:.2f} us"
            print(f"model: cold start {name}: band {run.band}, lock {(run.lock - run.started) * 1e6:.2f} us and "
                  f"phase error within {model_loop.COLD_DEFAULTS['settle_tolerance'] * 1e12:.0f} ps from "
                  f"{settled} after the enable write ({run.seconds:.0f} s)", flush=True)
            print(f"lock_time_us = {(run.lock - run.started) * 1e6:.3f}")
            if run.settled is None or run.settled > run.lock:
                print(f"model: cold start {name}: lock was declared before the phase error settled", flush=True)
                ok = False
            if not run.lock_held:
                print(f"model: cold start {name}: lock fell again after it was declared", flush=True)
                ok = False

        # Check that the starting phases cover the fb_div2 period
        if count > 1 and phases:
            ordered = np.sort(phases)
            gap = float(np.max(np.diff(np.append(ordered, ordered[0] + 360))))
            print(f"model: N = {n}: {len(phases)} starts at fb_div2 phases {ordered[0]:.1f} to {ordered[-1]:.1f} "
                  f"deg, widest gap {gap:.1f} deg, {len(sequences)} different count sequences", flush=True)
            if gap > 90:
                print(f"model: N = {n}: the starting phases leave {gap:.1f} deg of fb_div2 uncovered", flush=True)
                ok = False
    return ok


def drift_header(folder, temperature):
    """Write the ff header at the low supply and the given temperature, and make the benches use it."""
    os.environ.pop("SIGNOFF_HEADER", None)
    os.environ["MELCLK_CORNER"] = "ff"
    base = melbench.header(folder).read_text()
    lines = []
    for line in base.splitlines():
        if line.startswith(".temp "):
            line = f".temp {temperature}"
        elif line.startswith(".param vdd="):
            line = f".param vdd={DRIFT_VDD}"
        lines.append(line)
    path = folder / f"header_{temperature}.spice"
    path.write_text("\n".join(lines) + "\n")
    os.environ["SIGNOFF_HEADER"] = str(path)


def drift():
    """Calibrate at -40 C on the ff map at 1.71 V with N = 24, then warm to 125 C; lock must hold."""
    started = time.time()
    folder = melbench.work_dir("model-drift")
    vdd, middle, low, high = DRIFT_VDD, DRIFT_VDD / 2, 0.3, DRIFT_VDD - 0.3
    levels = window_levels(vdd)
    target = TARGETS[DRIFT_N]
    cold, hot = DRIFT_TEMPERATURES
    print(f"model: drift at ff, {vdd} V, calibrated at {cold} C and warmed to {hot} C, N = {DRIFT_N}", flush=True)

    # Measure the cold map and the curve of the target's band at both ends of the range
    drift_header(folder, cold)
    map_mid = osc.tuning_map(folder / "map_cold", vdd, list(range(16)), [middle])[:, 0]
    print("model: band map at mid-rail, cold (GHz): " + " ".join(f"{f / 1e9:.4f}" for f in map_mid), flush=True)
    band = int(np.argmin(np.abs(map_mid - target)))
    curve_cold = osc.tuning_map(folder / "curve_cold", vdd, [band], levels)[0]
    drift_header(folder, hot)
    curve_hot = osc.tuning_map(folder / "curve_hot", vdd, [band], levels)[0]
    for name, curve in (("cold", curve_cold), ("hot", curve_hot)):
        print(f"model: band {band} {name} over {', '.join(f'{v:.2f}' for v in levels)} V: "
              + " ".join(f"{f / 1e9:.4f}" for f in curve) + " GHz", flush=True)
    fref_band, tuning = fit_shape(levels, curve_cold, middle)
    vlock = float(np.interp(target, curve_cold, levels))
    shift = float(np.interp(vlock, levels, curve_hot) / target - 1)
    print(f"model: warming moves band {band} by {shift * 100:+.3f}% at the cold lock point {vlock:.3f} V",
          flush=True)

    # Take the pump and filter at the cold end
    drift_header(folder, cold)
    currents = loop_bench.pump_currents(folder / "pump", vdd, vlock, RESET_SETTING)
    elements = loop_bench.filter_values(folder / "filter", vdd)

    # Lock cold, then ramp the map to the hot one over 20 us
    params = dict(fref=FREF, n=DRIFT_N, bands=tuple(map_mid), fref_band=fref_band, v0=middle, tuning=tuning,
                  vmin=low, vmax=high, icp_up=currents[0], icp_dn=currents[1], vdd=vdd, max_step=1e-9,
                  drift=shift, drift_start=16e-6, drift_time=20e-6, stop=40e-6, **elements)
    run = model_loop.run_cold_start(params, folder / "cold_start")
    if run.lock is None:
        print("model: drift: no lock at the cold end", flush=True)
        return 1
    lowest, highest, final = run.vctrl_after_lock
    headroom = min(lowest - low, high - highest)
    print(f"model: drift: band {run.band}, lock {(run.lock - run.started) * 1e6:.2f} us, vctrl after lock "
          f"{lowest:.3f} to {highest:.3f} V, {final:.3f} V at the hot end, window {low} to {high} V", flush=True)
    print(f"drift_shift_pct = {shift * 100:.4f}")
    print(f"drift_vctrl_v = {final:.4f}")
    print(f"drift_headroom_v = {headroom:.4f}")
    print(f"drift_lock_held = {int(run.lock_held)}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: cpu {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} min, wall {(time.time() - started) / 60:.1f} min",
          flush=True)
    return 0 if run.lock_held and headroom > 0 else 1


def main():
    started = time.time()
    clock = SessionClock("model")
    corner = melbench.corner()
    vdd = corner["vdd"]
    folder = melbench.work_dir("model")
    middle = vdd / 2
    window_bottom, window_top = pump_window(vdd)
    print(f"model: corner {corner['name']}, vdd {vdd} V, {corner['temp']} C", flush=True)

    # Measure the band map at mid-rail and the curves of the bands nearest the targets
    levels = window_levels(vdd)
    map_mid, nearest, curves = map_and_curves(folder / "map", vdd, middle, levels, clock)
    print("model: band map at mid-rail (GHz): " + " ".join(f"{f / 1e9:.4f}" for f in map_mid), flush=True)
    for band, curve in zip(nearest, curves):
        print(f"model: band {band} over {', '.join(f'{v:.2f}' for v in levels)} V: "
              + " ".join(f"{f / 1e9:.4f}" for f in curve) + " GHz", flush=True)
    reference_band = int(np.argmin(np.abs(map_mid - TARGETS[25])))
    reference_curve = curves[nearest.index(reference_band)]
    shape = (np.array(levels), reference_curve, float(np.interp(middle, levels, reference_curve)))
    fref_band, tuning = fit_shape(levels, reference_curve, middle)
    fitted = fref_band + np.polyval(np.append(tuning[::-1], 0.0), np.array(levels) - middle)
    print(f"model: cubic fit of band {reference_band} for the behavioural loop, worst error "
          f"{np.max(np.abs(fitted - reference_curve)) / 1e6:.1f} MHz", flush=True)
    for band, curve in zip(nearest, curves):
        scaled = band_curve(map_mid[band], shape, np.array(levels))
        print(f"model: band {band} scaled from band {reference_band}, worst error "
              f"{np.max(np.abs(scaled - curve)) / 1e6:.1f} MHz", flush=True)

    # Find the lock point of every band that reaches each target
    points = lock_points(map_mid, shape, window_bottom, window_top)
    for n, band, vlock, gain in points:
        print(f"model: lock point N = {n}, band {band}, vctrl {vlock:.3f} V, gain {gain / 1e6:.1f} MHz/V",
              flush=True)
    grid = np.linspace(window_bottom, window_top, 241)
    nominal_vlock = float(np.interp(TARGETS[25], band_curve(map_mid[reference_band], shape, grid), grid))
    carrier = float(band_curve(map_mid[reference_band], shape, nominal_vlock))

    # Measure the pump at every setting and the filter
    currents = pump_currents(folder / "pump", vdd, nominal_vlock)
    clock.stage("pump currents")
    for select in SETTINGS:
        print(f"model: pump setting {select}: up {currents[select][0] * 1e6:.1f} uA, "
              f"dn {currents[select][1] * 1e6:.1f} uA", flush=True)
    elements = loop_bench.filter_values(folder / "filter", vdd)
    clock.stage("filter")
    print("model: filter " + ", ".join(f"{key} {value:.4g}" for key, value in elements.items()), flush=True)

    # Measure the impulse sensitivity and the control input at the N = 25 lock point of the search's band,
    # and the control input again at the lowest lock point, where it is slowest
    gain25 = float(band_gain(map_mid[reference_band], shape, nominal_vlock))
    lowest_lock = second_control_level(points, nominal_vlock)
    isf = jitter.oscillator_isf(folder / "isf", vdd, reference_band, nominal_vlock, lowest_lock, carrier)
    control = isf["control"]
    clock.stage("kick run")
    for reading in isf["controls"]:
        print(f"model: oscillator control input at band {reference_band}, {reading['vctrl']:.3f} V: "
              f"{reading['cap'] * 1e12:.3f} pF behind {reading['tau'] * 1e9:.2f} ns, "
              f"{reading['leak'] * 1e6:.3f} uA DC", flush=True)
        print(f"control_cap_pf = {reading['cap'] * 1e12:.4f}")
        print(f"control_tau_ns = {reading['tau'] * 1e9:.3f}")

    # Bandwidth and phase margin at every lock point and setting
    results = []
    for n, band, vlock, gain in points:
        for select in SETTINGS:
            bandwidth, margin = dynamics(n, gain, currents[select], elements, control_at(isf["controls"], vlock))
            results.append(dict(n=n, band=band, setting=select, gain=gain, bandwidth=bandwidth, margin=margin))
            print(f"model: N = {n}, band {band}, {gain / 1e6:.1f} MHz/V, setting {select}: "
                  f"{bandwidth / 1e6:.3f} MHz, {margin:.1f} deg", flush=True)
            print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
            print(f"phase_margin_deg = {margin:.2f}")
    for name, entry in worst_dynamics(results).items():
        print(f"model: {name.replace('_', ' ')} over {len(results)} lock points and settings: "
              f"{entry['bandwidth'] / 1e6:.3f} MHz, {entry['margin']:.1f} deg at N = {entry['n']}, "
              f"band {entry['band']}, setting {entry['setting']}, {entry['gain'] / 1e6:.1f} MHz/V", flush=True)

    # Estimate the jitter at the N = 25 lock point of the search's band
    # A failed estimate still lets the cold starts run, and the bench then fails at the end
    try:
        total = jitter_budget(folder, vdd, corner, 25, reference_band, nominal_vlock, gain25,
                              currents[RESET_SETTING], elements, isf, clock)
        print(f"jitter_ps = {total * 1e12:.4f}")
        estimated = True
    except (melbench.BenchError, measure.MeasureError, jitter.JitterError) as error:
        print(f"model: jitter estimate failed: {error}", flush=True)
        estimated = False

    # Cold starts with the logic, inside the whole pump window
    ok = cold_starts(folder, corner, map_mid, fref_band, tuning, middle, window_bottom, window_top,
                     currents[RESET_SETTING], elements, control) and estimated
    clock.stage("cold starts")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (cpu.ru_utime + cpu.ru_stime) / 60
    print(f"model: cpu {cpu_minutes:.1f} min, wall {(time.time() - started) / 60:.1f} min", flush=True)
    print(f"cpu_minutes = {cpu_minutes:.2f}")
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(drift() if sys.argv[1:] == ["drift"] else main())
    except (melbench.BenchError, measure.MeasureError, jitter.JitterError) as error:
        print(f"model: {error}", flush=True)
        sys.exit(1)
