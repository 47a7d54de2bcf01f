"""Divider bench: buffer and divider chain from a tank-like source."""
import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import melbench  # noqa: E402
from measure import MeasureError, crossings, mean_power  # noqa: E402

TANK_LEVEL = 1.1
SEEDS = (11, 12)
MODULI = ((24, 3.0e9, 0), (25, 3.125e9, 1))

# First-cell sweep in fractions of the oscillator's top: fine steps through the target, coarse above
TARGET = 1.05
SWEEP_START = 0.95
FINE_STEP = 0.02
FINE_END = 1.15
COARSE_STEP = 0.05
SWEEP_CAP = 1.5
TOP_VARIABLE = "MELCLK_OSC_TOP_GHZ"

# Drive at the oscillator's top: the osc bench's swing (peak of the differential) and common mode
SWING_VARIABLE = "MELCLK_TANK_SWING_V"
LEVEL_VARIABLE = "MELCLK_TANK_LEVEL_V"
MIN_SWING = 0.05

# Dynamic nodes of the TSPC cells, set at random before each run
CELL_NODES = ("qx", "yq", "q", "qb", "sx", "ys", "s", "ex", "yeb", "eb")
HALVER_NODES = ("x", "yq", "q", "qb")


def period_ratios(input_edges, output_edges):
    """Return each output period in units of the mean input period over the same span.

    Counting input edges inside each output period breaks when an output edge lands within a
    picosecond of an input edge, so the ratio of the periods is taken instead.
    """
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if input_edges.ndim != 1 or output_edges.ndim != 1:
        raise MeasureError("edge lists must be 1-D")
    if output_edges.size < 2:
        raise MeasureError(f"only {output_edges.size} output edges, need two or more")
    if input_edges.size < 2:
        raise MeasureError("fewer than two input edges")
    if not (np.all(np.isfinite(input_edges)) and np.all(np.isfinite(output_edges))):
        raise MeasureError("edge list holds a non-finite time")
    if np.any(np.diff(input_edges) <= 0) or np.any(np.diff(output_edges) <= 0):
        raise MeasureError("edge times must increase")
    if input_edges[0] > output_edges[0] or input_edges[-1] < output_edges[-1]:
        raise MeasureError("input edges do not cover the output periods")
    inside = input_edges[(input_edges >= output_edges[0]) & (input_edges <= output_edges[-1])]
    if inside.size < 2:
        raise MeasureError("too few input edges inside the output periods")
    input_period = (inside[-1] - inside[0]) / (inside.size - 1)
    return np.diff(output_edges) / input_period


def whole_periods(ratios, tolerance=0.25):
    """Return the period ratios rounded to whole input periods, failing on any that is not near one."""
    ratios = np.asarray(ratios, dtype=float)
    counts = np.rint(ratios)
    if ratios.size == 0 or np.any(np.abs(ratios - counts) > tolerance):
        raise MeasureError(f"output periods are not whole input periods: {np.round(ratios, 3).tolist()}")
    return counts.astype(int)


def settled_counts(ratios, tolerance=0.25):
    """Return the period ratios rounded to whole input periods, with 0 for a period that is not near one.

    A random start state can put the first fb edge at another delay from its clock edge, so the
    first period then holds the right count but no whole number of input periods. Such a period
    counts as not yet settled, as a wrong count does.
    """
    ratios = np.asarray(ratios, dtype=float)
    counts = np.rint(ratios)
    return np.where(np.abs(ratios - counts) <= tolerance, counts, 0).astype(int)


def settle_period(counts, expected, minimum_settled=3):
    """Return the index of the first period from which every count equals expected."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0:
        raise MeasureError("no periods to check")
    wrong = np.nonzero(counts != expected)[0]
    first = 0 if wrong.size == 0 else int(wrong[-1]) + 1
    if counts.size - first < minimum_settled:
        raise MeasureError(f"division by {expected} not settled: counts {counts.tolist()}")
    return first


def duty_cycle(time, value, level, settle=0.0):
    """Return the mean high fraction over whole periods after settle."""
    rises = crossings(time, value, level)
    falls = crossings(time, value, level, rising=False)
    rises = rises[rises >= settle]
    if rises.size < 3:
        raise MeasureError(f"only {rises.size} rising crossings after {settle:g} s")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError("waveform does not fall exactly once per period")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))


def highest_passing(results):
    """Return the highest frequency below the first failure of an ascending sweep."""
    results = sorted(results)
    if not results:
        raise MeasureError("empty sweep")
    best = None
    for frequency, passed in results:
        if not passed:
            break
        best = frequency
    if best is None:
        raise MeasureError(f"fails already at the lowest frequency {results[0][0]:g}")
    return best


def positive_ghz(text, source):
    """Return a frequency in GHz read from text, failing on anything but a finite positive number."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{source} is not a frequency in GHz: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{source} is not a positive frequency in GHz: {text!r}")
    return value


def recorded_top(path, corner_name):
    """Return the range_high frequency in GHz of a recorded osc run at corner_name."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no recorded osc run {path} to take the oscillator's top from")
    try:
        rows = melbench.range_high_rows(path.read_text(), corner_name)
    except melbench.BenchError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    tops = [positive_ghz(row, f"range_high in {path.name}") for row in rows]
    if len(tops) != 1:
        raise MeasureError(f"{path.name} holds {len(tops)} range_high rows, need exactly one")
    return tops[0]


def oscillator_top(argument, environment, runs_folder, corner_name):
    """Return the oscillator's top in GHz and where it came from.

    The command line and the environment may both give it only when they agree. Without either,
    the corner's recorded osc run is read.
    """
    given = []
    if argument is not None:
        given.append((positive_ghz(argument, "--top-ghz"), "--top-ghz"))
    if environment.get(TOP_VARIABLE) is not None:
        given.append((positive_ghz(environment[TOP_VARIABLE], TOP_VARIABLE), TOP_VARIABLE))
    if len(given) == 2 and given[0][0] != given[1][0]:
        raise MeasureError(f"--top-ghz {given[0][0]:g} and {TOP_VARIABLE} {given[1][0]:g} disagree")
    if given:
        return given[0]
    path = Path(runs_folder) / f"osc-{corner_name}.txt"
    return recorded_top(path, corner_name), str(path)


def positive_volts(text, source):
    """Return a voltage read from text, failing on anything but a finite positive number."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{source} is not a voltage: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{source} is not a positive voltage: {text!r}")
    return value


def recorded_drive(path):
    """Return the swing and common mode in V at the oscillator's top from a recorded osc run."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no recorded osc run {path} to take the tank's drive from")
    try:
        return melbench.tank_drive(path.read_text())
    except melbench.BenchError as error:
        raise MeasureError(f"{path.name}: {error}; run the osc bench again or give --swing and --level") from None


def oscillator_drive(swing_argument, level_argument, environment, runs_folder, corner_name):
    """Return ((swing, source), (level, source)): the tank's swing and common mode at its top, in V.

    Each may come from the command line or the environment, which must agree when both give it. What
    neither gives is read from the corner's recorded osc run.
    """
    chosen = {}
    for key, argument, option, variable in (("swing", swing_argument, "--swing", SWING_VARIABLE),
                                            ("level", level_argument, "--level", LEVEL_VARIABLE)):
        given = []
        if argument is not None:
            given.append((positive_volts(argument, option), option))
        if environment.get(variable) is not None:
            given.append((positive_volts(environment[variable], variable), variable))
        if len(given) == 2 and given[0][0] != given[1][0]:
            raise MeasureError(f"{option} {given[0][0]:g} and {variable} {given[1][0]:g} disagree")
        if given:
            chosen[key] = given[0]
    if len(chosen) < 2:
        path = Path(runs_folder) / f"osc-{corner_name}.txt"
        swing, level = recorded_drive(path)
        chosen.setdefault("swing", (swing, str(path)))
        chosen.setdefault("level", (level, str(path)))
    return chosen["swing"], chosen["level"]


def check_drive(swing, level, vdd):
    """Fail on a swing or common mode that no tank at this supply gives.

    The swing is half the differential peak to peak, so each gate moves by half of it about the common
    mode. The gates sit on the coil's centre tap, above the followers, and swing past the rail at the
    hot ff ends, so the bound is twice the supply.
    """
    if not MIN_SWING <= swing <= 2 * vdd:
        raise MeasureError(f"tank swing {swing:g} V lies outside {MIN_SWING:g} to {2 * vdd:g} V")
    if not 0 < level < vdd:
        raise MeasureError(f"tank common mode {level:g} V lies outside the supply of {vdd:g} V")


def sweep_frequencies(top_ghz):
    """Return the ascending sweep in GHz: 2% of the top from 0.95 to 1.15 of it, then 5% to 1.5."""
    if not (math.isfinite(top_ghz) and top_ghz > 0):
        raise MeasureError(f"oscillator top {top_ghz!r} is not a positive frequency")
    fine = round((FINE_END - SWEEP_START) / FINE_STEP)
    coarse = round((SWEEP_CAP - FINE_END) / COARSE_STEP)
    # Round the fractions so that the grid point at the target is the target itself
    fractions = [round(SWEEP_START + k * FINE_STEP, 6) for k in range(fine + 1)]
    fractions += [round(FINE_END + k * COARSE_STEP, 6) for k in range(1, coarse + 1)]
    return [round(top_ghz * fraction, 4) for fraction in fractions]


def target_figures(figures, top_ghz, moduli=MODULI):
    """Return the top, the target 5% above it and each modulus's margin over the target in %.

    The rule passes only when every modulus has a highest pass at or above the target. A modulus
    that failed at the sweep start gets the margin of that point, which its highest pass lies below.
    """
    target = round(top_ghz * TARGET, 4)
    result = {"top_ghz": top_ghz, "target_ghz": target}
    passed = True
    for n, _, _ in moduli:
        highest = figures.get(f"fmax_n{n}_ghz")
        if highest is None:
            passed = False
            below = figures.get(f"fmax_n{n}_below_ghz")
            if below is not None:
                result[f"margin_n{n}_below_pct"] = 100 * (below / target - 1)
            continue
        result[f"margin_n{n}_pct"] = 100 * (highest / target - 1)
        passed = passed and highest >= target
    return result, passed


def sweep_first_cell(run_point, frequencies, moduli=MODULI):
    """Return {n: [(ghz, passed), ...]} of an upward sweep that stops each modulus at its first failure.

    run_point(ghz, n, p0) returns None for a right division and the reason of a wrong one.
    """
    results = {n: [] for n, _, _ in moduli}
    for ghz in sorted(frequencies):
        for n, _, p0 in moduli:
            if results[n] and not results[n][-1][1]:
                continue
            reason = run_point(ghz, n, p0)
            results[n].append((ghz, reason is None))
            if reason is not None:
                print(f"first cell fails to divide by {n} at {ghz:g} GHz: {reason}", flush=True)
        if all(points and not points[-1][1] for points in results.values()):
            break
    return results


def sweep_figures(results):
    """Return the figures of a first-cell sweep: each modulus's highest pass and first failure.

    A modulus that fails at the lowest point gets fmax_nN_below_ghz, that point, in place of a
    highest pass. fmax_first_ghz, the highest frequency at which every modulus divides right, is
    given only when every modulus passes the lowest point of the sweep.
    """
    if not results or not all(results.values()):
        raise MeasureError("sweep has a modulus with no points")
    figures = {}
    for n, points in sorted(results.items()):
        points = sorted(points)
        failed = [ghz for ghz, passed in points if not passed]
        if points[0][1]:
            figures[f"fmax_n{n}_ghz"] = highest_passing(points)
        else:
            figures[f"fmax_n{n}_below_ghz"] = points[0][0]
            print(f"divide by {n} fails at the lowest sweep point, {points[0][0]:g} GHz: no pass in the sweep",
                  flush=True)
        if failed:
            figures[f"fail_n{n}_ghz"] = failed[0]
    highest = [figures.get(f"fmax_n{n}_ghz") for n in results]
    if None not in highest:
        figures["fmax_first_ghz"] = min(highest)
    return figures


def random_state(seed, vdd):
    """Return .ic lines that put every dynamic divider node at a random rail."""
    generator = np.random.default_rng(seed)
    lines = []
    for cell in ("x1", "x2", "x3", "x4"):
        for node in CELL_NODES:
            lines.append(f".ic v(xdiv.{cell}.{node})={vdd * generator.integers(0, 2):g}")
    for node in HALVER_NODES:
        lines.append(f".ic v(xdiv.x5.{node})={vdd * generator.integers(0, 2):g}")
    return "\n".join(lines)


def buffer_front(swing, frequency, buffer_supply, load_supply, level=TANK_LEVEL):
    """Return a tank-like differential source of swing V peak to peak driving the buffer, with the clk_out load."""
    return f"""* tank-like differential source, {swing:g} V peak to peak differential at {level:g} V
vsp sp 0 sin({level:g} {swing / 4:g} {frequency:g} 0 0 0)
vsn sn 0 sin({level:g} {swing / 4:g} {frequency:g} 0 0 180)
rsp sp gp 50
rsn sn gn 50
xbuf gp gn clk clkd {buffer_supply} 0 cml2cmos

* clk_out and divider loads
xout clk 0 0 {load_supply} {load_supply} clk_out sky130_fd_sc_hd__clkbuf_16
cwire clk 0 100f
cclkd clkd 0 10f
"""


def chain_deck(folder, title, frequency, p0, seed, periods, drive):
    """Return a deck of the divider clocked through the buffer from a tank-like source.

    drive is the tank's swing, the peak of the differential as the osc bench gives it, and its common
    mode, in V.
    """
    swing, level = drive
    vdd = melbench.corner()["vdd"]
    step = 1 / (50 * frequency)
    stop = periods * 25 / frequency
    deck = melbench.preamble(folder, title)
    deck += f"""
vbuf vdd_buf 0 {{vdd}}
vdiv vdd_div 0 {{vdd}}
vload vdd_load 0 {{vdd}}

{buffer_front(2 * swing, frequency, "vdd_buf", "vdd_load", level)}rp0 p0 {'vdd_load' if p0 else '0'} 1k
rp1 p1 0 1k
rp2 p2 0 1k
rp3 p3 vdd_load 1k
xdiv clkd p0 p1 p2 p3 fb fb_div2 vdd_div 0 divider
cfb fb 0 15f
xfbload fb 0 0 vdd_load vdd_load fb_pfd sky130_fd_sc_hd__inv_2
xhalfload fb_div2 0 0 vdd_load vdd_load fb_logic sky130_fd_sc_hd__clkbuf_2
{random_state(seed, vdd)}

.option method=trap klu
.tran {step:.4g} {stop:.4g} 0 {step:.4g}
.control
run
wrdata chain.txt v(gp,gn) v(fb) v(fb_div2) v(clk) i(vbuf) i(vdiv)
.endc
.end
"""
    return deck


def simulate(name, frequency, p0, seed, periods, drive):
    """Run one chain deck and return its waveforms."""
    folder = melbench.work_dir(name)
    (folder / "chain.txt").unlink(missing_ok=True)
    title = f"divider chain at {frequency / 1e9:.3f} GHz, p0 = {p0}, state seed {seed}"
    print(f"running {title}", flush=True)
    melbench.run(chain_deck(folder, title, frequency, p0, seed, periods, drive), folder, "chain")
    table = melbench.read_table(folder / "chain.txt", ["input", "fb", "fb_div2", "clk", "i_buf", "i_div"])

    # Drop repeated time points, which ngspice writes at some source breakpoints
    keep = np.concatenate(([True], np.diff(table["time"]) > 0))
    return {key: values[keep] for key, values in table.items()}


def ratio_check(table, expected, vdd):
    """Return the settled counts, the settling period and the fb_div2 check of one run."""
    time = table["time"]
    inputs = crossings(time, table["input"], 0.0)
    fb = crossings(time, table["fb"], vdd / 2)
    ratios = period_ratios(inputs, fb)
    counts = np.rint(ratios).astype(int)
    first = settle_period(settled_counts(ratios), expected)
    whole_periods(ratios[first:])
    half = crossings(time, table["fb_div2"], vdd / 2)
    half = half[(half > fb[first]) & (half < fb[-1])]
    if half.size < 2:
        raise MeasureError("fb_div2 has fewer than two rising edges after settling")
    halves = whole_periods(period_ratios(fb, half))
    if np.any(halves != 2):
        raise MeasureError(f"fb_div2 is not fb/2: fb_div2 periods in fb periods {halves.tolist()}")
    return counts, first, fb


def report(figures, targets, passed, tag, moduli=MODULI):
    """Print the figures and the 5% rule's verdict, and return the exit status: 0 for a pass, 1 for a miss."""
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    highest = []
    for n, _, _ in moduli:
        if f"fmax_n{n}_ghz" in figures:
            highest.append(f"by {n} {figures[f'fmax_n{n}_ghz']:g} GHz")
        elif f"fmax_n{n}_below_ghz" in figures:
            highest.append(f"by {n} none, below the sweep start {figures[f'fmax_n{n}_below_ghz']:g} GHz")
        else:
            highest.append(f"by {n} none")
    misses = figures.get("nominal_misses", 0)
    wrong = f", {misses:g} of {len(moduli) * len(SEEDS)} runs at the target frequencies divide wrong" if misses else ""
    print(f"{'PASS' if passed else 'FAIL'}: 5% rule at {tag}, target {targets['target_ghz']:g} GHz "
          f"(1.05 x top {targets['top_ghz']:g} GHz), highest pass {', '.join(highest)}{wrong}", flush=True)
    return 0 if passed else 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top-ghz", help=f"oscillator's highest frequency (else ${TOP_VARIABLE}, "
                        "else the corner's runs/osc-CORNER.txt)")
    parser.add_argument("--swing", help=f"tank swing at the top in V, peak of the differential as the osc bench "
                        f"prints top_swing_v (else ${SWING_VARIABLE}, else the corner's runs/osc-CORNER.txt)")
    parser.add_argument("--level", help=f"tank common mode at the top in V (else ${LEVEL_VARIABLE}, else the "
                        "corner's runs/osc-CORNER.txt)")
    args = parser.parse_args()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdd = melbench.corner()["vdd"]
    figures = {}

    # Take the oscillator's top and drive before any run, so that a missing one stops the bench at once
    tag = melbench.corner()["name"]
    try:
        top, source = oscillator_top(args.top_ghz, os.environ, melbench.ROOT / "runs", tag)
        (swing, swing_source), (level, level_source) = oscillator_drive(args.swing, args.level, os.environ,
                                                                        melbench.ROOT / "runs", tag)
        check_drive(swing, level, vdd)
    except MeasureError as error:
        print(f"FAIL: {error}", flush=True)
        return 2
    drive = (swing, level)
    frequencies = sweep_frequencies(top)
    print(f"oscillator top {top:g} GHz at {tag} from {source}; first-cell sweep {frequencies[0]:g} to "
          f"{frequencies[-1]:g} GHz", flush=True)
    print(f"tank drive: swing {swing:g} V ({2 * swing:g} V peak to peak differential) from {swing_source}, "
          f"common mode {level:g} V from {level_source}", flush=True)
    figures["drive_swing_v"] = swing
    figures["drive_level_v"] = level

    # Run both moduli from random start states
    jobs = [(f"b-div-{tag}-n{n}-s{seed}", n, frequency, p0, seed)
            for n, frequency, p0 in MODULI for seed in SEEDS]
    tables = [simulate(name, frequency, p0, seed, 11, drive) for name, _, frequency, p0, seed in jobs]

    settle = 0
    misses = 0
    for (name, n, frequency, p0, seed), table in zip(jobs, tables):
        try:
            counts, first, fb = ratio_check(table, n, vdd)
        except MeasureError as error:
            misses += 1
            print(f"{name}: divide by {n} at {frequency / 1e9:g} GHz fails: {error}", flush=True)
            continue
        settle = max(settle, first)
        print(f"{name}: first fb edge at {fb[0] * 1e9:.2f} ns, fb periods in input periods {counts.tolist()}, "
              f"settled from period {first}", flush=True)
        if seed != SEEDS[0]:
            continue
        time = table["time"]
        start, stop = fb[first], fb[-1]
        figures[f"n{n}"] = (stop - start) * frequency / (fb.size - 1 - first)
        if n == 25:
            continue
        figures["fb_duty"] = duty_cycle(time, table["fb_div2"], vdd / 2, settle=start)
        figures["clk_duty"] = duty_cycle(time, table["clk"], vdd / 2, settle=start)
        figures["div_power_mw"] = mean_power(time, table["i_div"], vdd, start, stop)
        figures["buf_power_mw"] = mean_power(time, table["i_buf"], vdd, start, stop)
    figures["settle_periods_max"] = settle
    figures["nominal_misses"] = misses

    # Sweep the first cell upward in each modulus until it fails
    def sweep_point(ghz, n, p0):
        name = f"b-div-{tag}-sweep-{ghz:g}-p{p0}"
        table = simulate(name, ghz * 1e9, p0, SEEDS[0], 7, drive)
        try:
            ratio_check(table, n, vdd)
        except MeasureError as error:
            return f"{name}: {error}"
        return None

    figures.update(sweep_figures(sweep_first_cell(sweep_point, frequencies)))
    targets, passed = target_figures(figures, top)
    figures.update(targets)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (usage.ru_utime + usage.ru_stime)
    return report(figures, targets, passed and misses == 0, tag)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, melbench.BenchError) as error:
        print(f"divider bench stopped: {error}", flush=True)
        sys.exit(2)
