"""Buffer bench: duty, delay and supply sensitivity of cml2cmos."""
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider  # noqa: E402
import melbench  # noqa: E402
from measure import MeasureError, crossings, mean_power  # noqa: E402

FREQUENCY = 3.0e9
SWING = 1.0
SWINGS = (0.8, 1.6, 3.2)
SUPPLY_STEP = 0.05
SETTLE = 3e-9
CYCLES = 24


def edge_delay(reference_edges, output_edges):
    """Return the mean time from each output edge's latest preceding reference edge."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if reference_edges.ndim != 1 or output_edges.ndim != 1 or output_edges.size == 0:
        raise MeasureError("need 1-D edge lists and at least one output edge")
    if reference_edges.size == 0 or np.any(np.diff(reference_edges) <= 0):
        raise MeasureError("reference edges must be present and increasing")
    index = np.searchsorted(reference_edges, output_edges, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("an output edge comes before every reference edge")
    return float(np.mean(output_edges - reference_edges[index]))


def slope(supplies, values):
    """Return the least-squares slope of values against supplies."""
    supplies = np.asarray(supplies, dtype=float)
    values = np.asarray(values, dtype=float)
    if supplies.shape != values.shape or supplies.size < 2:
        raise MeasureError("need two or more equal-length points")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(values))):
        raise MeasureError("non-finite point")
    if np.ptp(supplies) == 0:
        raise MeasureError("supplies do not differ")
    return float(np.polyfit(supplies, values, 1)[0])


def worst_duty(duties):
    """Return the duty cycle farthest from 50%."""
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 1 or duties.size == 0 or not np.all(np.isfinite(duties)):
        raise MeasureError("need one or more finite duty cycles")
    if np.any((duties <= 0) | (duties >= 1)):
        raise MeasureError("a duty cycle lies outside 0 to 1")
    return float(duties[np.argmax(np.abs(duties - 0.5))])


def buffer_deck(folder, title, supply, swing):
    """Return a deck of the buffer with its clk_out and divider loads."""
    step = 1 / (50 * FREQUENCY)
    deck = melbench.preamble(folder, title)
    deck += f"""
.param supply={supply:g}
vbuf vdd_buf 0 {{supply}}
vrest vdd_rest 0 {{supply}}

{divider.buffer_front(swing, FREQUENCY, "vdd_buf", "vdd_rest")}xdiv clkd vdd_rest 0 0 vdd_rest fb fb_div2 vdd_rest 0 divider

.option method=trap klu
.tran {step:.4g} {SETTLE + CYCLES / FREQUENCY:.4g} 0 {step:.4g}
.control
run
wrdata buffer.txt v(gp,gn) v(clk) i(vbuf)
.endc
.end
"""
    return deck


def simulate(job):
    """Run one buffer deck and return its figures."""
    name, supply, swing = job
    folder = melbench.work_dir(name)
    (folder / "buffer.txt").unlink(missing_ok=True)
    title = f"cml2cmos at {supply:.3f} V with {swing:g} V differential input"
    print(f"running {title}", flush=True)
    melbench.run(buffer_deck(folder, title, supply, swing), folder, "buffer")
    table = melbench.read_table(folder / "buffer.txt", ["input", "clk", "i_buf"])
    time = table["time"]
    level = supply / 2

    # The cell has three inverting stages, so clk rises on the falling input crossing
    falling_input = crossings(time, table["input"], 0.0, rising=False)
    rising_input = crossings(time, table["input"], 0.0)
    rises = crossings(time, table["clk"], level)
    falls = crossings(time, table["clk"], level, rising=False)
    rises, falls = rises[rises > SETTLE], falls[falls > SETTLE]
    return dict(
        duty=divider.duty_cycle(time, table["clk"], level, settle=SETTLE),
        rise_delay=edge_delay(falling_input, rises),
        fall_delay=edge_delay(rising_input, falls),
        power=mean_power(time, table["i_buf"], supply, SETTLE, time[-1]),
    )


def main():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdd = melbench.corner()["vdd"]
    supplies = (vdd - SUPPLY_STEP, vdd, vdd + SUPPLY_STEP)
    jobs = [(f"b-buf-v{index}", supply, SWING) for index, supply in enumerate(supplies)]
    jobs += [(f"b-buf-swing{swing:g}", vdd, swing) for swing in SWINGS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(simulate, jobs))
    for (name, supply, swing), result in zip(jobs, results):
        print(f"{name}: duty {result['duty']:.4f}, rise delay {result['rise_delay'] * 1e12:.1f} ps, "
              f"fall delay {result['fall_delay'] * 1e12:.1f} ps, power {result['power']:.2f} mW", flush=True)

    nominal = results[1]
    figures = dict(
        clk_duty=nominal["duty"],
        clk_duty_worst=worst_duty([result["duty"] for result in results[1:]]),
        delay_ps=nominal["rise_delay"] * 1e12,
        delay_sens_ps_v=slope(supplies, [result["rise_delay"] for result in results[:3]]) * 1e12,
        delay_sens_fall_ps_v=slope(supplies, [result["fall_delay"] for result in results[:3]]) * 1e12,
        buf_power_mw=nominal["power"],
    )
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (usage.ru_utime + usage.ru_stime)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
