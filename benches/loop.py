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
PUMP_PULSES = {"up": 400e-9, "dn": 700e-9}
# The pump's currents at a 60 ps step limit lie within 0.3% of those at 20 ps, in a third of the time
PUMP_STEP = 60e-12
EN_AT = 1e-9
HOLD_OFF = 0.3e-6
STEP_AT = 0.7e-6
STEP = 0.5e-9
STOP = STEP_AT + 2.0e-6
WINDOW = 20
SETTLE_TOLERANCE = 5e-12
HELD_TOLERANCE = 0.5e-3
# The settling run reads vctrl once the pump's start has settled and trims C1 there, which the
# filter's small capacitors follow within about 40 ns
SETTLING_TRIM_AT = 240e-9

# The whole loop runs at 16 points a cycle, which slows the simulated tank by about 1.3%, so its
# preset is trimmed on the loop deck itself. The ten-cycle run gets 50 points a cycle.
OPTIONS = ".option klu method=trap reltol=2e-3 bypass=1\n"
# Device bypass makes the oscillator's control input draw 0.5 to 0.9 uA of DC current that it does
# not draw without it, so every deck with the transistor oscillator runs without it.
OSCILLATOR_OPTIONS = ".option klu method=trap\n"
LOOP_OPTIONS = ".option klu method=trap reltol=2e-3\n"
COARSE_STEP = 20e-12
FINE_STEP = 1 / (50 * TARGET)
MAP_STEP = osc.STEP
# The settling run's pump charge per reference cycle is not monotonic in the phase error at a 50 ps
# step, which let the loop rest anywhere within about 10 ps, so the settling run takes 10 ps
SETTLING_STEP = 10e-12
TRIMS = 4
FREQUENCY_TOLERANCE = 0.5e6
AVERAGE_SPAN = 20e-9
PRIME = 0.5e-9
PARKED = 1.0
PREDICTION_TOLERANCE = 20e-12
# The held loop's frequency is read at TRIM_AT, and a charge on vcp moves vctrl to the target's level;
# the filter and the control input share it within about 40 ns. The divider's period for the
# reference's placement is read from the last four divider cycles, at the fine step from FINE_LEAD on.
TRIM_AT = HOLD_OFF - 110e-9
TRIM_PULSE = 1e-9
# The ten-cycle run reads its held loop again at the fine step and retrims it there with a charge
# on C1, because after the first trim the held loop can land a few MHz off (that trim's pulse knocks
# vcp by a few hundred mV, and part of the offset is not explained). The control input follows
# vctrl with a time constant of about 8 ns, so the two windows that are read after a retrim start
# RETRIM_SETTLE after it.
RETRIMS = 2
RETRIM_SETTLE = 30e-9
RETRIM_SPAN = TRIM_PULSE + RETRIM_SETTLE + 2 * AVERAGE_SPAN
FINE_LEAD = 50e-9
WIRES = 30e-15
TEN_CYCLES = 10
# The search moves by up to eight bands at a time, and the bank's common mode takes longer to settle
# after such a move than osc.BAND_SETTLE, which is meant for a walk from band to band
SEARCH_SETTLE = 40e-9
# The control input is read as the model bench reads it: a 50 mV step after a move to the level and
# its settling, with the DC current over the quiet span before the step
CONTROL_STEP = 0.05
CONTROL_SETTLE = 250e-9
CONTROL_QUIET = 30e-9
CONTROL_SPAN = 100e-9
CONTROL_TAUS = np.geomspace(0.5e-9, 60e-9, 400)
TEN_OFFSET = 0.3e-9
# The ten-cycle run starts the bias, the oscillator and the divider at 8 points a cycle, and from
# START_UNTIL on its hold keeps the coarse step, so the trim reads a tank that has run 70 ns at it
START_STEP = 40e-12
START_UNTIL = 120e-9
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


def window_levels(vdd, count=5):
    """Return the vctrl levels of a tuning curve, evenly over the pump window."""
    return list(np.linspace(0.3, vdd - 0.3, count))


class Oscillator:
    """One interactive run of the oscillator with the loads of the top level.

    The band pins and vctrl are sources that the bench changes between readings, and a step limit
    keeps the run at COARSE_STEP except while a frequency is read at MAP_STEP. A 0 V source in
    series with the oscillator's control pin carries its current.
    """

    VECTORS = ["v(gp)", "v(gn)", "v(vctrl)", "i(vinput)"]

    def __init__(self, folder, vdd, band, level):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.band = band
        self.level = level
        self.now = 0.0
        model_loop.compile_models()
        deck = melbench.preamble(self.folder, "melclk loop bench: oscillator tuning and control input")
        deck += f"vdd vdd vss {vdd}\nvss vss 0 0\n"
        pins = {f"b{index}": bit for index, bit in enumerate(bits(band, 4))}
        deck += static_inputs(pins, vdd) + enable_input(vdd)
        deck += f"vctl vctrl vss pulse({pulse(vdd, PARKED, PARKED, 2 * PARKED, low=level, high=level)[2:-2]})\n"
        deck += """vinput vctrl vctrl_pin 0
xbias en itail icp vdd vss bias
xicp icp icp vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
xvco gp gn vctrl_pin b0 b1 b2 b3 itail vdd vss vco
xbuf gp gn clk_out clkd vdd vss cml2cmos
cseed gp vss 1f
cw_gp gp vss 8f
cw_gn gn vss 8f
cload clk_out vss 107f
cdivider clkd vss 50f
vfine fine vss 0
nstep fine vss tuning_step
"""
        deck += f".model tuning_step step_window coarse={COARSE_STEP:.4e} fine={MAP_STEP:.4e}\n"
        deck += "".join(f".ic v({pin})={vdd * level:.6f}\n" for pin, level in pins.items()) + ".ic v(en)=0\n"
        deck += OSCILLATOR_OPTIONS + f".tran {MAP_STEP:.4e} {PARKED:.4e} 0 {COARSE_STEP:.4e} uic\n"
        deck += f".control\npre_osdi {model_loop.OSDI / 'step_window.osdi'}\n.endc\n.end\n"
        self.session = melbench.Session(deck, self.folder, "oscillator")
        self.session.save(self.VECTORS)

    def start(self, window=osc.HIGH_BAND_WINDOW):
        """Run from en until the swing has settled, checking it every osc.CHECK_STEP after window."""
        at = EN_AT + window
        self.session.run_until(at, first=True)
        for _ in range(osc.START_CHECKS):
            table = self.table()
            differential = table["gp"] - table["gn"]
            if osc.settled(table["time"], differential, table["time"][-1]):
                self.now = float(table["time"][-1])
                return self.now - EN_AT
            at += osc.CHECK_STEP
            self.session.run_until(at)
        raise melbench.BenchError(f"the oscillator of band {self.band} did not settle {at * 1e9:.0f} ns after en")

    def table(self):
        return self.session.table("oscillator.txt", self.VECTORS, ["gp", "gn", "vctrl", "current"])

    def move(self, band, level, edge=100e-12):
        """Set the band pins and the vctrl level now; return the settling time that the change needs."""
        step = abs(level - self.level)
        flipped = bin(band ^ self.band).count("1")
        commands = [f"alter vset_b{index} dc = {self.vdd * bit}"
                    for index, (bit, old) in enumerate(zip(bits(band, 4), bits(self.band, 4))) if bit != old]
        if step > 0:
            commands.append(f"alter @vctl[pulse] = {pulse(self.vdd, self.now + 1e-9 + edge / 2, PARKED, 2 * PARKED, low=self.level, high=level, edge=edge)}")
        if commands:
            self.session.send(*commands)
        self.band, self.level = band, level

        # A level change starts 1 ns from now, and a step of twice the large one takes half as long again
        if step > 2 * osc.LARGE_STEP:
            return 1.5 * osc.LARGE_SETTLE + 1e-9
        return osc.settle_time(step, flipped) + (1e-9 if step > 0 else 0.0)

    def read(self, band, level, settle=0.0):
        """Return the frequency at a band and vctrl level, read at the fine step after it has settled."""
        stop = self.now + max(self.move(band, level), settle) + osc.MEASURE
        self.session.run_until(stop - osc.MEASURE - osc.FINE_LEAD)
        self.session.send("alter vfine dc = 1")
        self.session.run_until(stop)
        self.session.send("alter vfine dc = 0")
        table = self.table()
        self.now = float(table["time"][-1])
        inside = table["time"] >= stop - osc.MEASURE
        differential = table["gp"][inside] - table["gn"][inside]
        if np.ptp(differential) / 2 < osc.MIN_SWING:
            raise melbench.BenchError(f"band {band} at {level:.3f} V does not oscillate")
        return measure.frequency(table["time"][inside], differential, 0.0, minimum_cycles=osc.MEASURE_CYCLES)

    def control_input(self, level, step=CONTROL_STEP):
        """Return the control input at a vctrl level: dict c (F), tau (s) and leak (A).

        vctrl moves to level, settles, and steps by step; a capacitance behind a resistor is fitted
        to the voltage and the pin's current, and the DC current is the mean over CONTROL_QUIET before.
        """
        settle = max(self.move(self.band, level), CONTROL_SETTLE)
        step_at = self.now + settle + CONTROL_QUIET
        self.session.send(f"alter @vctl[pulse] = {pulse(self.vdd, step_at + 50e-12, PARKED, 2 * PARKED, low=level, high=level + step)}")
        self.level = level + step
        self.session.run_until(step_at + CONTROL_SPAN)
        table = self.table()
        self.now = float(table["time"][-1])
        c, tau, leak = measure.control_input_fit(table["time"], table["vctrl"], table["current"], step_at,
                                                 CONTROL_SPAN, CONTROL_QUIET, CONTROL_TAUS, lead=1e-9)
        return dict(c=c, tau=tau, leak=leak)

    def close(self):
        self.session.close()


def band_search(oscillator, mid):
    """Return the band that the logic's search picks at mid-rail: four binary decisions on whether the
    band runs slow, then the nearer of the last band and its neighbour on the far side of the target."""
    band = 8
    readings = {}
    for bit in (3, 2, 1, 0):
        readings[band] = oscillator.read(band, mid, SEARCH_SETTLE)
        print(f"loop: band {band:2d} at mid-rail {readings[band] / 1e9:.4f} GHz", flush=True)
        if bit:
            band = (band & ~(1 << bit) | (readings[band] < TARGET) << bit) | 1 << (bit - 1)
    slow = readings[band] < TARGET
    neighbour = band + 1 if slow and band != osc.BANDS - 1 else band - 1
    readings[neighbour] = oscillator.read(neighbour, mid, SEARCH_SETTLE)
    print(f"loop: band {neighbour:2d} at mid-rail {readings[neighbour] / 1e9:.4f} GHz", flush=True)
    return neighbour if abs(readings[neighbour] - TARGET) < abs(readings[band] - TARGET) else band


def tuning(folder, vdd, stages, presets):
    """Pick the band as the logic's search would, take its tuning curve at MAP_STEP, and read the
    control input at each preset, a function of the levels and the curve.

    Return the band, levels, curve, lock point and the control input at each preset.
    """
    mid = vdd / 2
    oscillator = Oscillator(folder, vdd, 8, mid)
    try:
        started = oscillator.start()
        print(f"loop: oscillator settled {started * 1e9:.0f} ns after en", flush=True)
        band = band_search(oscillator, mid)
        stages.end("band search", oscillator.session.process)

        # Walk the levels up from mid-rail, then down from the lowest, so that only one step is large
        levels = window_levels(vdd)
        order = [2, 3, 4, 1, 0]
        curve = np.zeros(len(levels))
        for index in order:
            curve[index] = oscillator.read(band, levels[index], SEARCH_SETTLE if index == order[0] else 0.0)
        for level, value in zip(levels, curve):
            print(f"loop: band {band} vctrl {level:.3f} V {value / 1e9:.4f} GHz", flush=True)
        if not curve.min() <= TARGET <= curve.max():
            raise melbench.BenchError(f"band {band} does not reach {TARGET / 1e9:.4f} GHz")
        if np.any(np.diff(curve) <= 0):
            raise melbench.BenchError(f"band {band} tuning curve is not monotonic")
        vlock = float(np.interp(TARGET, curve, levels))
        stages.end("tuning curve", oscillator.session.process)

        controls = []
        for preset in presets:
            level = preset(np.array(levels), curve)
            controls.append(oscillator.control_input(level))
            print(f"loop: control input at {level:.4f} V: {controls[-1]['c'] * 1e12:.3f} pF, "
                  f"{controls[-1]['tau'] * 1e9:.2f} ns, {controls[-1]['leak'] * 1e6:.3f} uA", flush=True)
        stages.end("control input", oscillator.session.process)
    finally:
        oscillator.close()
    return band, np.array(levels), curve, vlock, controls


def pump_currents(folder, vdd, vlock, select=PUMP_SELECT):
    """Return the up and dn currents (A) at vcp = vlock and pump setting select, from 3 ns pulses.

    The bias and the pump's servo start through en, and the pulses come after the servo has settled.
    """
    if select not in range(4):
        raise ValueError(f"pump setting {select} outside 0..3")
    width = 3e-9
    starts = PUMP_PULSES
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
    up, dn = starts["up"], starts["dn"]
    deck += OPTIONS + f".tran 10p {dn + 20e-9:.4e} 0 {PUMP_STEP:.4e} uic\n"
    deck += ".control\nrun\n"
    deck += f"meas tran qidle integ i(vcp) from={up - 20e-9:.4e} to={up - 10e-9:.4e}\n"
    deck += f"meas tran qup integ i(vcp) from={up - 1e-9:.4e} to={up + 9e-9:.4e}\n"
    deck += f"meas tran qdn integ i(vcp) from={dn - 1e-9:.4e} to={dn + 9e-9:.4e}\n"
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


def filter_capacitance(elements, control):
    """Return the capacitance that a charge on vcp settles on: the filter, the control input and the wires."""
    return elements["c1"] + elements["c2"] + elements["c3"] + control["c"] + WIRES


def trap_factor(step, frequency=TARGET):
    """Return the factor by which trap integration at a given step slows an LC tank."""
    x = np.pi * step * frequency
    return float(np.arctan(x) / x)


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


def window_frequencies(clock, at, span=AVERAGE_SPAN, count=2):
    """Return the mean frequency of the rising clock edges in each of count spans that end at at, earliest first."""
    frequencies = []
    for index in range(count - 1, -1, -1):
        end = at - index * span
        edges = clock[(clock > end - span) & (clock <= end)]
        if edges.size < 2:
            raise measure.MeasureError(f"{edges.size} clock edges in the {span * 1e9:.0f} ns before {end * 1e9:.1f} ns")
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
    return frequencies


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


def parked_sources(vdd, charge_node):
    """Return the hold, the first reference edge, the reference train and the trim current into
    charge_node, each a pulse source parked beyond the run."""
    return (f"vhold set_hold vss pulse({pulse(vdd, PARKED, PARKED, 2 * PARKED, low=vdd, high=0.0, edge=50e-12)[2:-2]})\n"
            "rset_hold set_hold hold 1k\n"
            f"vprime refprime vss pulse({pulse(vdd, PARKED, PERIOD / 2, 2 * PARKED)[2:-2]})\n"
            f"vtrain refsrc refprime pulse({pulse(vdd, PARKED, PERIOD / 2, PERIOD)[2:-2]})\n"
            "rref refsrc ref_in 50\n"
            f"itrim vss {charge_node} pulse({pulse(vdd, PARKED, TRIM_PULSE, 2 * PARKED, high=0.0)[2:-2]})\n")


def loop_deck(folder, vdd, band, vlock, stop, max_step, fine_step=None):
    """Return the whole transistor loop deck, started through en from preset voltages.

    The hold, the first reference edge, the reference train and a trim current into vcp are
    pulse sources parked beyond the run, which the bench moves while the run is stopped. With
    fine_step the run starts at START_STEP, and keeps max_step from START_UNTIL until the bench
    switches the step limit to fine_step.
    """
    deck = melbench.preamble(folder, "melclk loop bench: transistor loop")
    deck += f"vdd vdd vss {vdd}\nvss vss 0 0\n"
    pins = {"park": 0, "win_clr": 0, "sel0": PUMP_SELECT & 1, "sel1": PUMP_SELECT >> 1}
    pins.update({f"b{index}": bit for index, bit in enumerate(bits(band, 4))})
    pins.update({f"p{index}": bit for index, bit in enumerate(bits(N - 16, 4))})
    deck += static_inputs(pins, vdd)
    deck += enable_input(vdd)
    deck += parked_sources(vdd, "xana.vcp")
    deck += ("xana vdd vss ref_in clk_out clk_ctrl fb_div2 phase_wide b0 b1 b2 b3 p0 p1 p2 p3"
             " hold park sel0 sel1 en win_clr melclk_analog\n")
    deck += OUTPUT_LOAD

    # Start from presets with uic, so that no operating point search decides the state
    levels = {pin: vdd * level for pin, level in pins.items()}
    levels.update({"hold": vdd, "en": 0.0, "xana.vctrl": vlock, "xana.vcp": vlock, "xana.xlpf.vc1": vlock})
    deck += "".join(f".ic v({node})={value:.6f}\n" for node, value in levels.items())
    if fine_step is None:
        return deck + LOOP_OPTIONS + f".tran 10p {stop:.6e} 0 {max_step:.4e} uic\n.end\n"
    deck += LOOP_OPTIONS + f".tran 10p {stop:.6e} 0 {START_STEP:.4e} uic\n"
    deck += f"iretrim vss xana.xlpf.vc1 pulse({pulse(vdd, PARKED, TRIM_PULSE, 2 * PARKED, high=0.0)[2:-2]})\n"
    deck += "vstarted started vss 0\nnstarted started vss start_step\n"
    deck += f".model start_step step_window coarse={START_STEP:.4e} fine={max_step:.4e}\n"
    deck += "vfine fine vss 0\nnstep fine vss loop_step\n"
    deck += f".model loop_step step_window coarse={START_STEP:.4e} fine={fine_step:.4e}\n"
    deck += f".control\npre_osdi {model_loop.OSDI / 'step_window.osdi'}\n.endc\n"
    return deck + ".end\n"


HELD_VECTORS = ["v(xana.refb)", "v(xana.fb)", "v(xana.clkd)"]


def held_frequency(session, vdd, at, name):
    """Return the oscillator's frequency over AVERAGE_SPAN before at, and the run's held table."""
    table = session.table("held.txt", HELD_VECTORS, ["ref", "fb", "clkd"])
    clock = measure.crossings(table["time"], table["clkd"], vdd / 2)
    late = clock[(clock > at - AVERAGE_SPAN) & (clock <= at)]
    if late.size < 20:
        session.close()
        raise melbench.BenchError(f"{name}: the oscillator gave {late.size} cycles at {at * 1e9:.0f} ns")
    return (late.size - 1) / (late[-1] - late[0]), table


def held_start(folder, vdd, band, vlock, stop, max_step, vectors, name, fine_step=None, trim=None):
    """Start the loop run and run it with the pump held and no reference to HOLD_OFF.

    With fine_step the run starts at START_STEP, keeps max_step from START_UNTIL and switches to
    fine_step FINE_LEAD before HOLD_OFF. trim, a dict of the charge
    node's capacitance, the oscillator's gain at max_step and the frequency to reach at max_step,
    puts a charge on vcp at TRIM_AT that moves vctrl by the frequency error over the gain.
    Return the session, the divider edges and the held readings, (vctrl shift, frequency) pairs
    of which the last is the one at the end of the hold.
    """
    session = melbench.Session(loop_deck(folder, vdd, band, vlock, stop, max_step, fine_step), folder, name)
    session.save(vectors)
    readings = []
    shift = 0.0
    first = True
    if fine_step is not None:
        session.run_until(START_UNTIL, first=True)
        session.send("alter vstarted dc = 1")
        first = False
    if trim is not None:
        session.run_until(TRIM_AT, first=first)
        early, _ = held_frequency(session, vdd, TRIM_AT, name)
        readings.append((0.0, early))
        shift = (trim["target"] - early) / trim["gain"]
        if abs(trim["target"] - early) > FREQUENCY_TOLERANCE / 2:
            current = shift * trim["capacitance"] / TRIM_PULSE
            session.send(f"alter @itrim[pulse] = {pulse(vdd, TRIM_AT + 1e-9, TRIM_PULSE, 2 * PARKED, high=current)}")
        else:
            shift = 0.0
        print(f"loop: {name} at {TRIM_AT * 1e9:.0f} ns runs at {early / 1e9:.5f} GHz, vctrl trimmed by "
              f"{shift * 1e3:+.2f} mV", flush=True)
    if fine_step is not None:
        session.run_until(HOLD_OFF - FINE_LEAD, first=first and trim is None)
        session.send("alter vfine dc = 1")
        session.run_until(HOLD_OFF)
    else:
        session.run_until(HOLD_OFF, first=trim is None)
    frequency, table = held_frequency(session, vdd, HOLD_OFF, name)
    readings.append((shift, frequency))
    return session, measure.crossings(table["time"], table["fb"], vdd / 2), readings


def join_reference(session, vdd, fb_edges, offset, stop, step_at=None, step=0.0, vectors=HELD_VECTORS[:2],
                   held_until=HOLD_OFF):
    """Release the held loop onto the reference and run it to stop.

    The detector holds a dn state from the divider edges that came while the reference was
    withheld, so the first reference edge comes PRIME after the next divider edge to clear it with
    the pump still held; its passage through the reference buffer gives the buffer's delay. The
    train that follows reaches the detector offset before the divider's edges, and its edges from
    step_at on come step later. vectors are the detector's reference and divider inputs, and
    held_until is the end of the hold. Return the reference source's edges and the release time.
    """
    predicted = predict_edges(fb_edges, held_until + 1e-9)
    first = predicted[0] + PRIME
    release = first + 2e-9
    session.send(f"alter @vprime[pulse] = {pulse(vdd, first, PERIOD / 2, 2 * PARKED)}",
                 f"alter @vhold[pulse] = {pulse(vdd, release + 25e-12, PARKED, 2 * PARKED, low=vdd, high=0.0, edge=50e-12)}")
    session.run_until(first + 1e-9)
    table = session.table("joined.txt", vectors, ["ref", "fb"])
    delay = buffer_delay([first], measure.crossings(table["time"], table["ref"], vdd / 2))
    seen = measure.crossings(table["time"], table["fb"], vdd / 2)
    seen = seen[seen > held_until + 1e-9]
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


def stepped_preset(levels, curve, step):
    """Return the lock point of the tuning curve for a run at a given maximum step, from the trap factor."""
    factor = trap_factor(step) / trap_factor(MAP_STEP)
    if not curve[0] * factor <= TARGET <= curve[-1] * factor:
        raise melbench.BenchError(f"the band does not reach {TARGET / 1e9:.4f} GHz at a {step * 1e12:.1f} ps step")
    return float(np.interp(TARGET, curve * factor, levels))


def trim(folder, vdd, band, levels, curve, vectors, capacitance):
    """Start the loop runs with the pump held until the oscillator runs at the target at the release.

    The first preset comes from the 50-point map corrected by the trap factor of the coarse step,
    and each run trims vctrl once while it is held. A run whose held frequency is still off ends at
    the release and the next starts from a trimmed preset.
    """
    factor = trap_factor(COARSE_STEP) / trap_factor(MAP_STEP)
    vlock = stepped_preset(levels, curve, COARSE_STEP)
    kvco = np.gradient(curve, levels)
    trials = []
    for attempt in range(1, TRIMS + 1):
        gain = float(np.interp(vlock, levels, kvco)) * factor
        session, fb_edges, readings = held_start(folder, vdd, band, vlock, STOP, COARSE_STEP, vectors,
                                                 f"loop{attempt}", trim=dict(capacitance=capacitance, gain=gain,
                                                                             target=TARGET))
        trials += [(vlock + shift, frequency) for shift, frequency in readings]
        vlock, frequency = trials[-1]
        print(f"loop: trial {attempt}: preset {vlock:.4f} V after the trim, held loop at {frequency / 1e9:.5f} GHz",
              flush=True)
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


def whole_loop(folder, vdd, band, levels, curve, capacitance, stages):
    """Run the whole transistor loop with its phase step and return its figures and error record."""
    vectors = ["v(xana.refb)", "v(xana.fb)", "v(xana.clkd)", "v(xana.vcp)", "i(vdd)"]
    session, vlock, fb_edges, trials = trim(folder, vdd, band, levels, curve, vectors, capacitance)
    stages.end("held trials", session.process)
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
    stages.end("whole loop")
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

def settling_deck(folder, vdd, oscillator, vlock, control):
    """Return the settling-run deck: behavioural oscillator and dividers, bias, detector, pump and
    filter on transistors with the wire loads of the top level, started through en from presets.
    refb and fb are driven and loaded on transistors as in melclk_analog.

    The behavioural oscillator carries the control input that control_input measured on the
    transistor oscillator: its capacitance behind a resistor, the oscillator tuned from the
    capacitor node, and its DC current. The hold, the reference and a trim current into C1 are
    parked pulse sources, as in the whole loop's deck.
    """
    deck = melbench.preamble(folder, "melclk loop bench: settling run")
    deck += f"vdd vdd vss {vdd}\nvss vss 0 0\n"
    pins = {"park": 0, "win_clr": 0, "sel0": PUMP_SELECT & 1, "sel1": PUMP_SELECT >> 1}
    deck += static_inputs(pins, vdd)
    deck += enable_input(vdd)
    deck += parked_sources(vdd, "xlpf.vc1")
    deck += """xbias en itail icp vdd vss bias
xpfd refb fb up upb dn dnb vdd vss pfd
xwin up dn win_clr phase_wide vdd vss lock_win
xcp up upb dn dnb vcp hold sel0 sel1 icp vdd vss cp
xlpf vcp vctrl park vdd vss lpf
ritail itail vss 5k
"""
    # Drive and load refb and fb as the top level does, with the behavioural divider in place of q
    k1, k2, k3, k4, k5 = oscillator["tuning"]
    lines, node = model_loop.control_input(dict(control_cap=control["c"], control_tau=control["tau"],
                                                control_leak=control["leak"]))
    deck += "".join(line + "\n" for line in lines)
    deck += f"noscillator {node} div phase vss oscillator\n"
    deck += melbench.detector_inputs(melbench.netlist(folder).read_text(), "div")
    deck += (f".model oscillator vco f0={oscillator['f0']:.9e} v0={oscillator['v0']:.9f} k1={k1:.9e}"
             f" k2={k2:.9e} k3={k3:.9e} k4={k4:.9e} k5={k5:.9e}\n"
             f"+ vmin={oscillator['vmin']:.6f} vmax={oscillator['vmax']:.6f} n={N}"
             f" phase0={oscillator['phase0']:.12f} vhigh={vdd} sharpness=60\n")
    levels = {pin: vdd * level for pin, level in pins.items()}
    levels.update({"hold": vdd, "en": 0.0, "vctrl": vlock, "vcp": vlock, "xlpf.vc1": vlock, node: vlock})
    deck += "".join(f".ic v({node})={value:.6f}\n" for node, value in levels.items())
    deck += OPTIONS + f".tran 10p {STOP:.6e} 0 {SETTLING_STEP:.4e} uic\n"
    return deck + f".control\npre_osdi {model_loop.OSDI / 'vco.osdi'}\n.endc\n.end\n"


SETTLING_VECTORS = ["v(refb)", "v(fb)", "v(vctrl)"]


def held_level(table, at, span=PERIOD):
    """Return the mean vctrl over span before at, because the divider's edges kick it by a few tenths of a mV."""
    grid = np.linspace(at - span, at, 201)
    if grid[0] < table["time"][0] or at > table["time"][-1] + 1e-12:
        raise measure.MeasureError(f"no vctrl over {span * 1e9:.0f} ns before {at * 1e9:.0f} ns")
    return float(np.mean(np.interp(grid, table["time"], table["vctrl"])))


def settling_run(folder, vdd, levels, curve, vlock, control, capacitance, stages):
    """Run the settling run with its phase step and return its error record and the model's setting."""
    folder.mkdir(parents=True, exist_ok=True)
    model_loop.compile_models()
    values = model_loop.settings(dict(fref=FREF, n=N, tuning=(list(levels), list(curve)), v0=vlock,
                                      vdd=vdd, reference_delay=PERIOD))

    # Hold vctrl at the fitted curve's own lock point at the release. The pump's start through en
    # puts a fixed charge on the filter, so the held run reads vctrl and a charge on C1 takes it
    # back before the divider's period is read for the reference.
    lock = values["preset"]
    session = melbench.Session(settling_deck(folder, vdd, values, lock, control), folder, "settling")
    try:
        session.save(SETTLING_VECTORS)
        session.run_until(SETTLING_TRIM_AT, first=True)
        held = held_level(session.table("held.txt", SETTLING_VECTORS, ["ref", "fb", "vctrl"]), SETTLING_TRIM_AT)
        shift = lock - held
        current = shift * capacitance / TRIM_PULSE
        session.send(f"alter @itrim[pulse] = {pulse(vdd, SETTLING_TRIM_AT + 1e-9, TRIM_PULSE, 2 * PARKED, high=current)}")
        print(f"loop: settling run at {SETTLING_TRIM_AT * 1e9:.0f} ns holds vctrl {held:.5f} V, trimmed by "
              f"{shift * 1e3:+.2f} mV to the lock point of the fitted curve {lock:.5f} V (map {vlock:.5f} V)", flush=True)
        session.run_until(HOLD_OFF)
        table = session.table("held.txt", SETTLING_VECTORS, ["ref", "fb", "vctrl"])
        held = held_level(table, HOLD_OFF)
        print(f"loop: settling run holds vctrl {held:.5f} V at the release", flush=True)
        if abs(held - lock) > HELD_TOLERANCE:
            raise melbench.BenchError(f"settling run holds vctrl {(held - lock) * 1e3:+.2f} mV from the lock point")
        stages.end("settling hold", session.process)

        # Release the loop onto the reference with the step
        fb_edges = measure.crossings(table["time"], table["fb"], vdd / 2)
        edges, release = join_reference(session, vdd, fb_edges, 0.0, STOP, STEP_AT, STEP, SETTLING_VECTORS[:2])
        table = session.table("settling.txt", SETTLING_VECTORS, ["ref", "fb", "vctrl"])
    finally:
        session.close()
    stages.end("settling run")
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

def fine_trim(session, vdd, capacitance, gain, name):
    """Trim the held loop at the fine step until it runs within FREQUENCY_TOLERANCE of the target.

    The run stands at HOLD_OFF at the fine step. Each retrim puts a charge on C1 and holds the
    pump for RETRIM_SPAN more. Return the end of the hold, the divider edges and the readings, one
    (end of the hold, vctrl shift, earlier window, later window) per reading.
    """
    at = HOLD_OFF
    shift = 0.0
    readings = []
    for attempt in range(RETRIMS + 1):
        table = session.table("held.txt", HELD_VECTORS, ["ref", "fb", "clkd"])
        clock = measure.crossings(table["time"], table["clkd"], vdd / 2)
        earlier, later = window_frequencies(clock, at)
        readings.append((at, shift, earlier, later))
        print(f"loop: {name} at {at * 1e9:.0f} ns runs at {later / 1e9:.5f} GHz at the fine step, "
              f"{(later - TARGET) / 1e6:+.3f} MHz from the target, {(later - earlier) / 1e6:+.3f} MHz from the "
              f"{AVERAGE_SPAN * 1e9:.0f} ns before", flush=True)
        if abs(later - TARGET) <= FREQUENCY_TOLERANCE or attempt == RETRIMS:
            break

        # Take the gain from the last retrim's own answer once it moved vctrl far enough
        if len(readings) > 1 and abs(readings[-1][1] - readings[-2][1]) > 2e-3:
            gain = float(np.clip((readings[-1][3] - readings[-2][3]) / (readings[-1][1] - readings[-2][1]),
                                 0.5 * gain, 2 * gain))
        step = (TARGET - later) / gain
        current = step * capacitance / TRIM_PULSE
        session.send(f"alter @iretrim[pulse] = {pulse(vdd, at + 1e-9, TRIM_PULSE, 2 * PARKED, high=current)}")
        shift += step
        print(f"loop: {name} retrimmed at {(at + 1e-9) * 1e9:.0f} ns by {step * 1e3:+.2f} mV on C1", flush=True)
        at += RETRIM_SPAN
        session.run_until(at)
    if abs(readings[-1][3] - TARGET) > FREQUENCY_TOLERANCE:
        print(f"loop: {name} is released {(readings[-1][3] - TARGET) / 1e6:+.3f} MHz from the target after "
              f"{RETRIMS} retrims", flush=True)
    table = session.table("held.txt", HELD_VECTORS, ["ref", "fb", "clkd"])
    return at, measure.crossings(table["time"], table["fb"], vdd / 2), readings


def ten_cycles(folder, vdd, band, levels, curve, capacitance, stages):
    """Run ten reference cycles of the whole transistor loop at 50 points a cycle, started in lock
    with the divider TEN_OFFSET behind the reference. Return the count, sign and power figures and
    the error of each reference cycle.

    The hold starts at START_STEP, runs at the coarse step from START_UNTIL and is trimmed there to
    the frequency that the fine step turns into the target, and the last FINE_LEAD of it runs at
    the fine step. There the held loop is read again and retrimmed on C1 while it is more than
    FREQUENCY_TOLERANCE from the target.
    """
    folder.mkdir(parents=True, exist_ok=True)
    vectors = ["v(xana.refb)", "v(xana.fb)", "v(xana.clkd)", "v(xana.vcp)", "i(vdd)"]
    stop = HOLD_OFF + RETRIMS * RETRIM_SPAN + (TEN_CYCLES + 4) * PERIOD
    vlock = stepped_preset(levels, curve, FINE_STEP)
    factor = trap_factor(COARSE_STEP) / trap_factor(MAP_STEP)
    trim = dict(capacitance=capacitance, gain=float(np.interp(vlock, levels, np.gradient(curve, levels))) * factor,
                target=TARGET * trap_factor(COARSE_STEP) / trap_factor(FINE_STEP))
    session, fb_edges, readings = held_start(folder, vdd, band, vlock, stop, COARSE_STEP, vectors, "ten",
                                             fine_step=FINE_STEP, trim=trim)
    shift = readings[-1][0]
    fine_gain = float(np.interp(vlock + shift, levels, np.gradient(curve, levels))) * (
        trap_factor(FINE_STEP) / trap_factor(MAP_STEP))
    try:
        held_until, fb_edges, fine = fine_trim(session, vdd, capacitance, fine_gain, "ten")
    except measure.MeasureError:
        session.close()
        raise
    held = fine[-1][3]
    stages.end("ten-cycle hold", session.process)
    print(f"loop: ten-cycle run preset {vlock:.4f} V, trimmed by {shift * 1e3:+.2f} mV at the coarse step and "
          f"{fine[-1][1] * 1e3:+.2f} mV at the fine step, held to {held_until * 1e9:.0f} ns at "
          f"{held / 1e9:.5f} GHz at {FINE_STEP * 1e12:.2f} ps ({(held - fine[-1][2]) / 1e6:+.3f} MHz from the "
          f"{AVERAGE_SPAN * 1e9:.0f} ns before)", flush=True)

    # Release the pump after the first reference edge and record ten cycles
    try:
        predicted = predict_edges(fb_edges, held_until + 1e-9)
        end = predicted[1] + TEN_CYCLES * PERIOD + 2e-9
        edges, release = join_reference(session, vdd, fb_edges, TEN_OFFSET, end, held_until=held_until)
        table = session.table("loop.txt", vectors, ["ref", "fb", "clkd", "vcp", "ivdd"])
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

    # Average the supply power over the ten whole reference cycles
    power = measure.mean_power(table["time"], -table["ivdd"], vdd, ref_seen[0], ref_seen[TEN_CYCLES])
    np.savetxt(folder / "errors.txt", np.column_stack([ref_seen[:TEN_CYCLES], errors]), header="t_ref error")
    figures = dict(count_errors=int(np.sum(counts != N)), correction_sign_ok=int(sign_ok), power_mw=power)
    return figures, errors


def model_offset(folder, vdd, levels, curve, vlock, pump, elements, control):
    """Run the behavioural loop from the ten-cycle run's start and return its first TEN_CYCLES errors.

    The model starts at its own lock point with the divider TEN_OFFSET behind the reference, and its
    pump is released before the first divider edge, so that no edge is latched while it is held.
    """
    icp_up, icp_dn = pump
    first = 2e-9
    stop = first + (TEN_CYCLES + 0.5) * PERIOD
    model_ref, errors = model_loop.run_loop(dict(
        fref=FREF, n=N, icp_up=icp_up, icp_dn=icp_dn, vdd=vdd, tuning=(list(levels), list(curve)), v0=vlock,
        hold_until=first / 2, reference_delay=first, initial_error=TEN_OFFSET, step=0.0, step_at=stop,
        stop=stop, control_cap=control["c"], control_tau=control["tau"], control_leak=control["leak"],
        **elements), folder / "model")
    np.savetxt(folder / "model_errors.txt", np.column_stack([model_ref, errors]), header="t_ref error")
    return errors[:TEN_CYCLES]


def offset_error_pct(transistor, model, offset, cycles=TEN_CYCLES):
    """Return the largest difference of two responses to an imposed offset over cycles, in percent of it.

    The offset is the input of the response, as the step is of step_error_pct, so the 20% limit
    holds in the same sense. The response's own range is no denominator, because it shrinks when
    the loop barely moves within the ten cycles and would then inflate every small difference.
    """
    a = measure.series(transistor, "transistor errors", cycles)
    b = measure.series(model, "model errors", cycles)
    if measure.scalar(offset, "offset") == 0:
        raise measure.MeasureError("the offset must be non-zero")
    return float(100 * np.max(np.abs(a[:cycles] - b[:cycles])) / abs(offset))


# Comparison with the behavioural model

def model_step(folder, vdd, model, pump, elements):
    """Run the behavioural loop with the same step and return its error record and step index."""
    icp_up, icp_dn = pump
    model_ref, model_errors = model_loop.run_loop(dict(
        fref=FREF, n=N, icp_up=icp_up, icp_dn=icp_dn, vdd=vdd, step_at=STEP_AT,
        step=STEP, stop=STOP, initial_error=0.0, **model, **elements), folder / "model")
    np.savetxt(folder / "model_errors.txt", np.column_stack([model_ref, model_errors]), header="t_ref error")
    return model_errors, int(np.searchsorted(model_ref, STEP_AT))


class Stages:
    """Print the CPU minutes of the ngspice runs of each stage as it ends."""

    def __init__(self):
        self.mark = self.used()

    @staticmethod
    def used(process=None):
        """Return the CPU minutes of the ended runs, and of a running one if given."""
        return melbench.children_cpu(process) / 60

    def end(self, name, process=None):
        now = self.used(process)
        print(f"loop: cpu of the {name} stage {now - self.mark:.2f} min", flush=True)
        self.mark = now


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

    # Take one copy of the leaf netlists for every run, because a held run and the run that
    # follows it must simulate the same cells
    os.environ.setdefault("SIGNOFF_NETLIST", str(melbench.netlist(folder)))
    print(f"loop: corner {corner['name']}, N = {N}, target {TARGET / 1e9:.4f} GHz, "
          f"{'both forms' if forms else 'two-run form'}; pump held to "
          f"{HOLD_OFF * 1e6:.2f} us, {STEP * 1e9:.1f} ns step at {STEP_AT * 1e6:.2f} us, stop {STOP * 1e6:.2f} us",
          flush=True)

    # Measure the oscillator, pump and filter at this corner
    stages = Stages()
    presets = [lambda levels, curve: float(np.interp(TARGET, curve, levels))]
    if forms:
        presets.insert(0, lambda levels, curve: stepped_preset(levels, curve, COARSE_STEP))
    band, levels, curve, vlock, controls = tuning(folder / "oscillator", vdd, stages, presets)
    kvco = float(np.interp(vlock, levels[:-1] + np.diff(levels) / 2, np.diff(curve) / np.diff(levels)))
    print(f"loop: band {band}, vctrl {vlock:.4f} V on the 50-point map, Kvco {kvco / 1e6:.1f} MHz/V", flush=True)
    pump = pump_currents(folder / "pump", vdd, vlock)
    print(f"loop: pump up {pump[0] * 1e6:.1f} uA, dn {pump[1] * 1e6:.1f} uA", flush=True)
    stages.end("pump")
    elements = filter_values(folder / "filter", vdd)
    print("loop: filter " + ", ".join(f"{key} {value:.4g}" for key, value in elements.items()), flush=True)
    stages.end("filter")
    ok = True

    # Run the whole transistor loop only when both forms are asked for
    if forms:
        figures, checks, whole_errors, whole_index, model = whole_loop(
            folder, vdd, band, levels, curve, filter_capacitance(elements, controls[0]), stages)

        # Give the model the oscillator's control input at the whole loop's first preset
        control = controls[0]
        model.update(control_cap=control["c"], control_tau=control["tau"], control_leak=control["leak"])
        model_errors, model_index = model_step(folder, vdd, model, pump, elements)
        stages.end("model step")
        figures["step_error_pct"] = measure.step_error_pct(whole_errors, model_errors, STEP, whole_index,
                                                           model_index)
        figures["icp_ua"] = (pump[0] + pump[1]) / 2e-6
        ok &= report("whole-loop", "every block on transistors, 16 points a cycle",
                     {"whole_" + name: value for name, value in figures.items()}, checks)
        whole_figures = figures

    # Settling run, with the model's step beside it
    control = controls[-1]
    figures, checks, errors, index, model = settling_run(folder / "settling", vdd, levels, curve, vlock, control,
                                                         filter_capacitance(elements, control), stages)
    model_errors, model_index = model_step(folder / "settling", vdd, model, pump, elements)
    stages.end("model step")
    figures["model_step_pct"] = measure.step_error_pct(errors, model_errors, STEP, index, model_index)
    prefix = "settling_" if forms else ""
    ok &= report("settling", "behavioural oscillator and dividers, bias, detector, pump and filter on "
                 "transistors", {prefix + name: value for name, value in figures.items()}, checks)
    settling_figures = figures

    # Ten cycles on transistors, and the model from the same start
    ten, ten_errors = ten_cycles(folder / "ten", vdd, band, levels, curve, filter_capacitance(elements, control),
                                 stages)
    stages.end("ten cycles")
    offset_errors = model_offset(folder / "ten", vdd, levels, curve, vlock, pump, elements, control)
    stages.end("model offset")
    for cycle, (transistor, behavioural) in enumerate(zip(ten_errors, offset_errors), start=1):
        print(f"loop: reference cycle {cycle:2d} after the {TEN_OFFSET * 1e12:.0f} ps offset: transistors "
              f"{transistor * 1e12:+.1f} ps, model {behavioural * 1e12:+.1f} ps", flush=True)
    ten["step_error_pct"] = offset_error_pct(ten_errors, offset_errors, TEN_OFFSET)
    prefix = "ten_" if forms else ""
    ok &= report("ten-cycle", "every block on transistors, 50 points a cycle, started in lock",
                 {prefix + name: value for name, value in ten.items()})

    # Compare the two forms
    if forms:
        report("whole-loop and two-run", "the whole loop against the settling run and the ten-cycle run", dict(
            forms_agreement_pct=measure.step_error_pct(whole_errors, errors, STEP, whole_index, index),
            forms_residual_difference_ps=settling_figures["residual_error_ps"] - whole_figures["residual_error_ps"],
            forms_power_difference_pct=100 * (ten["power_mw"] - whole_figures["power_mw"]) / whole_figures["power_mw"]))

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
