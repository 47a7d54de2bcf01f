#!/usr/bin/env python3
"""Oscillator bench"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import melbench  # noqa: E402

BANDS = 16
STEP = 5e-12
EN_TIME = 5e-9
START_WINDOW = 320e-9
HIGH_BAND_WINDOW = 200e-9
# After the first window the swing is checked every CHECK_STEP, at most START_CHECKS times (about 2 us
# after en), and the band and level schedule begins at the first check that finds it settled.
CHECK_STEP = 20e-9
START_CHECKS = 84
SETTLE_SPAN = 10e-9
SETTLE_TOLERANCE = 0.03
MIN_SWING = 0.05
# A band change moves the tank's common mode through the bank's bottom plates. After a change of one
# or two bits the frequency is within about 0.3 MHz of its final value 6 ns later, but the slow tail of
# an earlier change of many bits is still moving, so a band waits 8 ns.
BAND_SETTLE = 8e-9
MANY_BITS_SETTLE = 30e-9
# After a vctrl step the frequency keeps a tail of about 20 ns, as the varactor gates recover through their
# bias feed. 80 ns leaves about 0.4 MHz of a 0.15 V step and 120 ns about 0.7 MHz of a 0.55 V step at ss.
LEVEL_SETTLE = 80e-9
LARGE_STEP = 0.35
LARGE_SETTLE = 120e-9
MEASURE = 4e-9
MEASURE_CYCLES = 8
TARGETS = (3.0e9, 3.125e9)
MIN_POINTS = 50
# Waits between readings run at a coarser step, and the step returns to STEP FINE_LEAD before each reading.
# A lead of 0.5 ns read the band map 0.1 to 0.2 MHz low at ff.
COARSE_STEP = 20e-12
FINE_LEAD = 2e-9
# Steps of the start: "fine" holds STEP from en to the first check. "resolved" runs at the coarse step while the
# bias comes up, holds STEP from where v(gp) first passes START_BIAS until START_RESOLVE after the swing first
# passes START_LEVEL, which lies well after the start-up edge, and "coarse", for a run that times no start, runs
# coarse from en on. Both then run at the coarse step until START_FINE before the first check, which leaves the
# two settling spans and the lead at STEP.
# The tank grows from a seed near 0.1 uV that the step sets in the tens of ns before the growth, so the growth and
# the end of the bias start stay at STEP: a coarse step until the swing passed 1 uV moved the start-up of band 0 by
# 3 ns. v(gp) passes START_BIAS 13 ns (band 15 at ff) to about 65 ns before the growth begins.
START_STEPS = ("fine", "resolved", "coarse")
START_BIAS = 0.5
START_LEVEL = 0.25
START_RESOLVE = 20e-9
START_FINE = 2 * SETTLE_SPAN + FINE_LEAD
# The start-up edge must lie at STEP from where the swing peak, taken over EDGE_SPAN, was last under EDGE_FLOOR
EDGE_FLOOR = 1e-3
EDGE_SPAN = 0.5e-9
STEP_LIMIT = Path(__file__).resolve().parents[1] / "model/step_window.va"
LOW_RESISTANCE = "resistance too low or not given"


def window_levels(vdd):
    """Return the vctrl levels: window ends, 12.5% in from each end, and mid-rail +-0.15 V."""
    low, high = 0.3, vdd - 0.3
    width = high - low
    middle = vdd / 2
    return [low, low + 0.125 * width, middle - 0.15, middle, middle + 0.15, high - 0.125 * width, high]


def band_bits(band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} outside 0..{BANDS - 1}")
    return [(band >> bit) & 1 for bit in range(4)]


def settle_time(step, flipped, after_start=False):
    """Return the wait after a vctrl step of step volts and a band change of flipped bits."""
    if step > LARGE_STEP or (flipped and after_start):
        return LARGE_SETTLE
    if step > 0:
        return LEVEL_SETTLE
    return MANY_BITS_SETTLE if flipped > 2 else BAND_SETTLE


def segments(start, points, start_window):
    """Return (band, level, start, stop) segments: the start-up one, then one per point.

    A point is (band, level). A change of one or two band bits waits BAND_SETTLE and of more bits
    MANY_BITS_SETTLE. A change of level waits LEVEL_SETTLE, and a step of more than LARGE_STEP, or a
    change of band right after the start, waits LARGE_SETTLE.
    """
    result = [(start[0], start[1], 0.0, EN_TIME + start_window)]
    time = result[0][3]
    for band, level in points:
        step = abs(level - result[-1][1])
        flipped = bin(band ^ result[-1][0]).count("1")
        settle = settle_time(step, flipped, after_start=len(result) == 1)
        result.append((band, level, time, time + settle + MEASURE))
        time += settle + MEASURE
    return result


def stepped(values, times):
    """Return PWL points that hold each value from its time, with 100 ps edges."""
    points = [(0.0, values[0])]
    for value, time in zip(values[1:], times[1:]):
        if value != points[-1][1]:
            points += [(time, points[-1][1]), (time + 100e-12, value)]
    return points


def delayed_pwl(values, starts, origin, stop):
    """Return the pairs of a B-source pwl() that holds each value from its time, taken from origin."""
    points = stepped(values, starts) + [(stop + 1e-9, values[-1])]
    return ", ".join(f"{time - origin:.9g}, {value:.6g}" for time, value in points)


def fine_pwl(plan):
    """Return the pairs of a B-source pwl() that is 1 where the step must be STEP: the start and every reading."""
    origin = plan[0][3]
    points = [(-origin, 1.0), (0.0, 1.0), (100e-12, 0.0)]
    for _, _, _, stop in plan[1:]:
        begin = stop - MEASURE - FINE_LEAD - origin
        points += [(begin, 0.0), (begin + 100e-12, 1.0), (stop - origin, 1.0), (stop - origin + 100e-12, 0.0)]
    return ", ".join(f"{time:.9g}, {value:g}" for time, value in points)


def compile_step_limit(folder):
    """Compile the step limit into the run folder and return its library."""
    return melbench.compile_va(folder, STEP_LIMIT)


def start_control(plan, start_steps):
    """Return the control lines that run the start up to the first check, for the given start steps."""
    first_check = plan[0][3]
    if start_steps != "resolved":
        return f"stop when time > {first_check:.9g}\nrun\n"
    coarse_until = first_check - START_FINE
    return f"""stop when v(gp) > {START_BIAS:g}
stop when time > {coarse_until:.9g}
run
alter vstart dc = 1
delete all
stop when v(absdiff) > {START_LEVEL:g}
stop when time > {coarse_until:.9g}
resume
let now = time[length(time) - 1]
delete all
if now < {coarse_until - START_RESOLVE:.9g}
  let coarse_from = now + {START_RESOLVE:g}
  stop when time > $&coarse_from
  resume
  alter vstart dc = 0
  delete all
end
stop when time > {first_check:.9g}
resume
"""


def deck_text(folder, vdd, plan, start_steps="fine", name="run"):
    """Return the deck for one run: bias and oscillator started through en, with the buffer and divider as loads.

    plan[0] is the start segment up to the first check. The band and level schedule is held by v(shift)
    until a check finds the swing settled, and then begins at that time. start_steps is one of START_STEPS.
    """
    if start_steps not in START_STEPS:
        raise ValueError(f"start steps {start_steps!r} not in {START_STEPS}")
    starts = [segment[2] for segment in plan]
    origin, stop = plan[0][3], plan[-1][3]
    first_check = origin
    last_check = first_check + START_CHECKS * CHECK_STEP
    schedule = stop - origin
    sources = ""
    for bit in range(4):
        values = [band_bits(segment[0])[bit] * vdd for segment in plan]
        sources += (f"Bb{bit} b{bit}s 0 V = pwl(time - v(shift), {delayed_pwl(values, starts, origin, stop)})\n"
                    f"Rb{bit} b{bit}s b{bit} 1k\n")
    control = delayed_pwl([segment[1] for segment in plan], starts, origin, stop)
    return melbench.preamble(folder, "osc bench run") + f"""
* supplies: core, bias and loads apart
Vdd vdd 0 {vdd:g}
Vddb vddb 0 {vdd:g}
Vddl vddl 0 {vdd:g}

* enable with a real edge
Ven ens 0 pwl(0 0 {EN_TIME:g} 0 {EN_TIME + 100e-12:g} {vdd:g})
Ren ens en 1k
Xbias en itail icp vddb 0 bias

* pump reference load
Xcp icp icp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1

* start of the band and level schedule, moved to the settled check
Vshift shift 0 dc {last_check + schedule + 1e-9:.9g}

* control voltage through a filter-like impedance
Bc vcs 0 V = pwl(time - v(shift), {control})
Rc vcs vctrl 1k
Cc vctrl 0 2p

* band code
{sources}
Xv gp gn vctrl b0 b1 b2 b3 itail vdd 0 vco

* seed of the differential mode, about 0.1% of the tank
Cseed gp 0 1f

* buffer on transistors, its own loads as their input capacitance
* Clock input of clkbuf_16 (7.4 fF in its Liberty) with 100 fF of wire, and the 23 um of clock gates of div23_tspc
* with 10 fF of wire. Their transistors would double the run time and the tank sees them only through the buffer.
Xbuf gp gn clk clkd vddl 0 cml2cmos
Cout clk 0 107f
Cdiv clkd 0 50f

* step limit: STEP through the start as start_steps sets it and in every reading, COARSE_STEP while a band or level
* settles
Vstart start 0 dc {1 if start_steps == "fine" else 0}
Babsdiff absdiff 0 V = abs(v(gp) - v(gn))
Bfine fine 0 V = time < v(shift) ? max(v(start), time > {origin - START_FINE:.9g} ? 1 : 0) : pwl(time - v(shift), {fine_pwl(plan)})
Nstep fine 0 osc_step
.model osc_step step_window coarse={COARSE_STEP:g} fine={STEP:g}

* keep only what the bench reads, because storing every node costs run time
.save v(gp) v(gn) i(vdd) i(vddb) v(shift) v(absdiff)

.option klu method=trap
.tran {STEP:g} {last_check + schedule + 2e-9:.9g} 0 {COARSE_STEP:g}
.control
pre_osdi {compile_step_limit(folder)}
set num_threads=1
set wr_singlescale
set numdgt=15

* run the start, then check the swing from the first window on
{start_control(plan, start_steps)}let checks = 0
let ready = 0
while checks le {START_CHECKS}
  let swing = abs(v(gp) - v(gn))
  let now = time[length(time) - 1]
  let middle = now - {SETTLE_SPAN:g}
  let early = now - {2 * SETTLE_SPAN:g}
  meas tran peak_early max swing from=$&early to=$&middle
  meas tran peak_late max swing from=$&middle to=$&now
  if (peak_late ge {MIN_SWING:g}) and (abs(peak_late - peak_early) le {SETTLE_TOLERANCE:g} * peak_late)
    alter vshift dc = $&now
    let ready = 1
    let checks = {START_CHECKS + 1}
  else
    let checks = checks + 1
    if checks le {START_CHECKS}
      let next = now + {CHECK_STEP:g}
      delete all
      stop when time > $&next
      resume
    end
  end
end

* run the schedule from the settled check
if ready
  delete all
  let finish = now + {schedule + 1e-9:.9g}
  stop when time > $&finish
  resume
end
wrdata {wave_name(name)} v(gp) v(gn) i(vdd) i(vddb) v(shift)
rusage all
.endc
.end
"""


def wave_name(name):
    """Return the record that the run called name writes, so that no run overwrites another."""
    return f"{name}-wave.txt"


def time_points(record):
    """Return the time points of a run record, at STEP and coarser, before and after its schedule begins."""
    data = np.loadtxt(record, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 6:
        raise melbench.BenchError(f"{Path(record).name}: not a record of this bench")
    time, begin = data[:, 0], data[-1, 5]
    widths = np.diff(time)
    fine = widths <= STEP * 1.01
    before = time[1:] <= begin
    return {"start fine": int(np.sum(fine & before)), "start coarse": int(np.sum(~fine & before)),
            "schedule fine": int(np.sum(fine & ~before)), "schedule coarse": int(np.sum(~fine & ~before))}


def print_time_points(folder, name):
    counts = time_points(Path(folder) / wave_name(name))
    print(f"{name} run: {sum(counts.values())} time points, "
          + ", ".join(f"{part} {count}" for part, count in counts.items()), flush=True)


def smallest_swing(results):
    """Return the result with the smallest swing, which names its run, band and level."""
    if not results:
        raise measure.MeasureError("no readings to take the smallest swing from")
    return min(results, key=lambda result: result["swing"])


def check_log(folder, name):
    """Fail on a kit resistor that ngspice shorted out with only a warning."""
    log = Path(folder) / f"{name}.log"
    if not log.exists():
        raise melbench.BenchError(f"{name}: no ngspice log")
    if LOW_RESISTANCE in log.read_text():
        raise melbench.BenchError(f"{name}: ngspice reports '{LOW_RESISTANCE}', a resistor of zero or negative size")


def peaks(time, differential, stop, span=SETTLE_SPAN):
    """Return the swing peaks of the span before stop and of the span before that."""
    last = np.abs(differential[(time > stop - span) & (time <= stop)])
    before = np.abs(differential[(time > stop - 2 * span) & (time <= stop - span)])
    if last.size == 0 or before.size == 0:
        raise measure.MeasureError("start window shorter than two settling spans")
    return last.max(), before.max()


def settled(time, differential, stop, span=SETTLE_SPAN, tolerance=SETTLE_TOLERANCE):
    """Return True when the peak of the last span differs from the span before by less than tolerance."""
    last, before = peaks(time, differential, stop, span)
    if last < MIN_SWING:
        return False
    return abs(last - before) <= tolerance * last


def start_failure(name, band, level, time, differential):
    """Return the error for a start that never settled: no swing, or a swing that still moves."""
    stop = time[-1]
    last, before = peaks(time, differential, stop)
    after = (stop - EN_TIME) * 1e9
    if last < MIN_SWING:
        return measure.MeasureError(f"{name}: band {band} at {level:.3g} V does not start: {last * 1e3:.1f} mV peak "
                                    f"{after:.0f} ns after en")
    return measure.MeasureError(f"{name}: swing of band {band} at {level:.3g} V still moving {after:.0f} ns after en "
                                f"({before:.3f} then {last:.3f} V peak over {SETTLE_SPAN * 1e9:.0f} ns)")


def simulate(folder, name, vdd, start, points, window=START_WINDOW, start_steps="fine"):
    """Run one transient from en and return the start-up time and, per point, frequency, swing, cm_ratio and power.

    The schedule of points begins at the first check, from window after en on, that finds the swing settled.
    With coarse start steps the start-up time is None.
    """
    if window < 2 * SETTLE_SPAN:
        raise ValueError(f"first check {window * 1e9:.0f} ns after en is shorter than two settling spans")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plan = segments(start, points, window)
    melbench.run(deck_text(folder, vdd, plan, start_steps, name), folder, name)
    check_log(folder, name)
    record = folder / wave_name(name)
    if not record.exists():
        raise melbench.BenchError(f"{name}: ngspice wrote no {record.name}")
    data = np.loadtxt(record, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 6:
        raise melbench.BenchError(f"{name}: expected 6 columns in {record.name}, found {data.shape[-1]}")
    time, gp, gn, supply, supply_bias, shift = data.T
    differential = gp - gn
    begin = shift[-1]
    if begin > time[-1]:
        raise start_failure(name, start[0], start[1], time, differential)
    if not settled(time, differential, begin):
        raise measure.MeasureError(f"{name}: swing not settled at the check at {begin * 1e9:.1f} ns")
    plan = segments(start, points, begin - EN_TIME)
    if time[-1] < plan[-1][3]:
        raise melbench.BenchError(f"{name}: run ended at {time[-1] * 1e9:.1f} ns, before its last point")
    if begin - EN_TIME > window * 1.001:
        print(f"{name}: swing settled {(begin - EN_TIME) * 1e9:.0f} ns after en, after the first check at "
              f"{window * 1e9:.0f} ns", flush=True)

    common = (gp + gn) / 2
    results = []
    for band, level, _, stop in plan:
        inside = (time >= stop - MEASURE) & (time <= stop)
        swing = np.ptp(differential[inside]) / 2
        if swing < MIN_SWING:
            raise measure.MeasureError(f"{name}: band {band} at {level:.3g} V does not oscillate")
        results.append(dict(run=name, band=band, level=level,
                            freq=measure.frequency(time[inside], differential[inside], 0.0, minimum_cycles=MEASURE_CYCLES),
                            swing=swing, common=float(common[inside].mean()),
                            cm_ratio=np.ptp(common[inside]) / (2 * swing),
                            power=-vdd * (supply[inside].mean() + supply_bias[inside].mean())))
    if start_steps == "coarse":
        return None, results
    first = plan[0][3]
    startup = startup_time(time, differential, (first - MEASURE, first), EN_TIME)

    # Fail where any part of the start-up edge was taken at a coarse step
    widest = edge_step(time, differential, startup + EN_TIME)
    if widest > STEP * 1.01:
        raise measure.MeasureError(f"{name}: start-up edge {startup * 1e9:.1f} ns after en holds a step of "
                                   f"{widest * 1e12:.1f} ps")
    return startup, results


def edge_step(time, differential, edge):
    """Return the widest time step from where the swing peak was last under EDGE_FLOOR up to the edge at time edge.

    The peak is taken over spans of EDGE_SPAN counted back from the edge, so the zero crossings of a grown swing
    do not count as a small swing.
    """
    magnitude = np.abs(differential)
    end = edge
    while end - EDGE_SPAN >= time[0]:
        inside = (time > end - EDGE_SPAN) & (time <= end)
        if inside.any() and magnitude[inside].max() < EDGE_FLOOR:
            break
        end -= EDGE_SPAN
    else:
        raise measure.MeasureError(f"swing never under {EDGE_FLOOR * 1e3:g} mV before the edge at {edge * 1e9:.1f} ns")
    inside = (time >= end) & (time <= edge)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no time points on the edge at {edge * 1e9:.1f} ns")
    return float(np.max(np.diff(time[inside])))


def startup_time(time, differential, first_window, enable_time):
    """Return the time from the enable edge until the swing first reaches 90% of its settled peak."""
    inside = (time >= first_window[0]) & (time <= first_window[1])
    settled_peak = np.max(np.abs(differential[inside]))
    if settled_peak < 0.05:
        raise measure.MeasureError("no oscillation in the first window")
    reached = np.nonzero(np.abs(differential) >= 0.9 * settled_peak)[0]
    return time[reached[0]] - enable_time


def sweep_order(bands, levels):
    """Return (band, level) points level by level, bands walked back and forth so that only the level waits."""
    points = []
    for index, level in enumerate(levels):
        walk = bands if index % 2 == 0 else bands[::-1]
        points += [(band, level) for band in walk]
    return points


def tuning_map(folder, vdd, bands, levels, window=START_WINDOW, start_steps="fine"):
    """Return the frequencies (Hz) of the given bands at the given vctrl levels, shape (bands, levels).

    One transistor run at the corner of the environment, started through en with the first band at the first level.
    The swing is first checked window after en, and start_steps sets the steps of the start (see START_STEPS).
    """
    bands = [int(band) for band in bands]
    levels = [float(level) for level in levels]
    if not bands or not levels:
        raise ValueError("tuning_map needs at least one band and one level")
    for band in bands:
        band_bits(band)
    points = sweep_order(bands, levels)
    _, results = simulate(folder, "tuning_map", vdd, points[0], points, window, start_steps)
    table = np.full((len(bands), len(levels)), np.nan)
    for result in results[1:]:
        table[bands.index(result["band"]), levels.index(result["level"])] = result["freq"]
    if np.any(np.isnan(table)):
        raise measure.MeasureError("tuning map left a point unmeasured")
    return table


def _check_map(low, middle, high):
    low, middle, high = (np.asarray(values, dtype=float) for values in (low, middle, high))
    if low.ndim != 1 or low.size < 2 or low.shape != middle.shape or low.shape != high.shape:
        raise measure.MeasureError("band map needs equal 1-D arrays of two or more bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(middle)) and np.all(np.isfinite(high))):
        raise measure.MeasureError("band map holds a non-finite frequency")
    if np.any(high <= middle) or np.any(middle <= low):
        raise measure.MeasureError("frequency must rise with vctrl in every band")
    if np.any(np.diff(middle) <= 0):
        raise measure.MeasureError("mid-rail frequency must rise with the band code")
    return low, middle, high


def band_steps(middle):
    """Return the local band step of each band: the mean of its steps to either neighbour."""
    steps = np.diff(np.asarray(middle, dtype=float))
    local = np.empty(steps.size + 1)
    local[0], local[-1] = steps[0], steps[-1]
    local[1:-1] = (steps[:-1] + steps[1:]) / 2
    return local


def band_overlap(low, middle, high):
    """Return the worst adjacent overlap as a fraction of the larger of the two bands' ranges."""
    low, middle, high = _check_map(low, middle, high)
    span = high - low
    overlap = high[:-1] - low[1:]
    return float(np.min(overlap / np.maximum(span[:-1], span[1:])))


def reach_steps(low, middle, high):
    """Return the least reach above and below mid-rail over all bands, in local band steps."""
    low, middle, high = _check_map(low, middle, high)
    step = band_steps(middle)
    return float(np.min((high - middle) / step)), float(np.min((middle - low) / step))


def fine_steps(low, middle, high):
    """Return the least fine range over all bands, window end to window end, in local band steps."""
    low, middle, high = _check_map(low, middle, high)
    return float(np.min((high - low) / band_steps(middle)))


def kvco_curve(levels, freqs):
    """Return the midpoints and slopes (Hz/V) between consecutive vctrl levels."""
    levels = np.asarray(levels, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or levels.shape != freqs.shape:
        raise measure.MeasureError("levels and frequencies must be equal 1-D arrays of two or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(freqs))):
        raise measure.MeasureError("non-finite level or frequency")
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("levels must increase")
    return (levels[:-1] + levels[1:]) / 2, np.diff(freqs) / np.diff(levels)


def least_points(results, step):
    """Return the points a cycle of the fastest result of a run, and fail below MIN_POINTS."""
    freqs = [result["freq"] for result in results]
    if not freqs or not all(np.isfinite(freq) and freq > 0 for freq in freqs):
        raise measure.MeasureError("a reading gave no finite frequency to count points a cycle against")
    fmax = max(freqs)
    points = 1 / (step * fmax)
    if points < MIN_POINTS:
        raise measure.MeasureError(f"only {points:.1f} points a cycle at {fmax / 1e9:.3f} GHz")
    return points


def central_band(middle):
    """Return the band whose mid-rail frequency lies nearest the middle of the two targets."""
    return int(np.argmin(np.abs(np.asarray(middle, dtype=float) - sum(TARGETS) / 2)))


def main():
    clock = melbench.CpuClock("osc")
    values = melbench.corner()
    vdd = values["vdd"]
    levels = window_levels(vdd)
    low_level, middle_level, high_level = levels[0], levels[3], levels[-1]
    name = values["name"]
    folder = melbench.work_dir(f"a-osc-{name}")
    print(f"osc bench at {name}: {BANDS} bands, levels {low_level:.3g}, {middle_level:.3g}, {high_level:.3g} V",
          flush=True)

    # Map every band from the lowest band's start
    bands = list(range(BANDS))
    points = sweep_order(bands, [middle_level, low_level, high_level])
    startup_low, results = simulate(folder, "map", vdd, (0, middle_level), points, start_steps="resolved")
    print(f"band map run done, band 0 started in {startup_low * 1e9:.1f} ns", flush=True)
    spent = {"band map run": clock.stage("band map run")}
    print_time_points(folder, "map")
    table = {(result["band"], result["level"]): result for result in results[1:]}
    low = np.array([table[band, low_level]["freq"] for band in bands])
    middle = np.array([table[band, middle_level]["freq"] for band in bands])
    high = np.array([table[band, high_level]["freq"] for band in bands])
    for band in bands:
        print(f"band {band:2d}: {low[band] / 1e9:.4f} {middle[band] / 1e9:.4f} {high[band] / 1e9:.4f} GHz", flush=True)
    top = table[int(np.argmax(high)), high_level]
    print(f"top of the range: band {top['band']} at {top['level']:.3f} V, {top['freq'] / 1e9:.4f} GHz, swing "
          f"{top['swing']:.3f} V, common mode {top['common']:.3f} V", flush=True)

    # Trace the gain curve of the central band over the middle 75% of the window, upwards
    central = central_band(middle)
    curve_levels = levels[1:-1]
    startup_high, curve = simulate(folder, "curve", vdd, (BANDS - 1, middle_level),
                                   [(central, level) for level in curve_levels], HIGH_BAND_WINDOW, "resolved")
    print(f"gain curve run done, band {BANDS - 1} started in {startup_high * 1e9:.1f} ns", flush=True)
    spent["gain curve run"] = clock.stage("gain curve run")
    print_time_points(folder, "curve")
    by_level = {result["level"]: result for result in curve[1:]}
    freqs = [by_level[level]["freq"] for level in curve_levels]
    centres, slopes = kvco_curve(curve_levels, freqs)
    inner = (centres >= levels[1]) & (centres <= levels[-2])
    print(f"Kvco of band {central} (vctrl V, MHz/V): "
          + ", ".join(f"{centre:.3f} {slope / 1e6:.1f}" for centre, slope in zip(centres, slopes)), flush=True)

    every = results + curve
    swings = np.array([result["swing"] for result in every])
    smallest = smallest_swing(every)
    print(f"smallest swing {smallest['swing']:.3f} V in band {smallest['band']} at {smallest['level']:.3f} V "
          f"({smallest['run']} run, {wave_name(smallest['run'])})", flush=True)
    points_per_cycle = least_points(every, STEP)
    up, down = reach_steps(low, middle, high)

    print(f"fmin_ghz = {low.min() / 1e9:.4f}")
    print(f"fmax_ghz = {high.max() / 1e9:.4f}")
    print(f"band_overlap = {band_overlap(low, middle, high):.3f}")
    print(f"fine_steps = {fine_steps(low, middle, high):.2f}")
    print(f"reach_up_steps = {up:.2f}")
    print(f"reach_down_steps = {down:.2f}")
    print(f"band0_mid_ghz = {middle[0] / 1e9:.4f}")
    print(f"band15_mid_ghz = {middle[-1] / 1e9:.4f}")
    print(f"band_step_mhz = {np.mean(np.diff(middle)) / 1e6:.2f}")
    print(f"kvco_mhz_v = {(by_level[levels[4]]['freq'] - by_level[levels[2]]['freq']) / 0.3 / 1e6:.1f}")
    print(f"kvco_ratio = {slopes[inner].max() / slopes[inner].min():.3f}")
    print(f"swing_v = {by_level[middle_level]['swing']:.3f}")
    print(f"swing_min_v = {swings.min():.3f}")
    print(f"swing_max_v = {swings.max():.3f}")
    print(f"top_swing_v = {top['swing']:.3f}")
    print(f"top_common_v = {top['common']:.3f}")
    print(f"startup_low_ns = {startup_low * 1e9:.1f}")
    print(f"startup_high_ns = {startup_high * 1e9:.1f}")
    print(f"power_mw = {max(result['power'] for result in every) * 1e3:.3f}")
    print(f"cm_ratio = {max(results[0]['cm_ratio'], curve[0]['cm_ratio']):.4f}")
    print(f"points_per_cycle = {points_per_cycle:.1f}")
    spent["figures"] = clock.stage("figures")
    print("osc: cpu by stage: " + ", ".join(f"{stage} {minutes:.2f} min" for stage, minutes in spent.items())
          + f", total {sum(spent.values()):.2f} min", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (melbench.BenchError, measure.MeasureError) as error:
        print(f"osc bench failed: {error}", flush=True)
        sys.exit(1)
