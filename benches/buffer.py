"""Buffer bench: duty, delay and supply sensitivity of cml2cmos."""
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider  # noqa: E402
import melbench  # noqa: E402
from measure import MeasureError, crossings, mean_power  # noqa: E402

FREQUENCY = 3.125e9
SMALL_SWING = 0.5
NOMINAL_SWING = 1.4
LARGE_SWING = 2.4
SUPPLY_STEP = 0.05
SETTLE = 3e-9
CYCLES = 24
SENSITIVITY_LIMIT = 100.0
DUTY_LIMITS = (0.45, 0.55)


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


def worst_magnitude(values):
    """Return the value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("need one or more finite values")
    return float(values[np.argmax(np.abs(values))])


def buffer_deck(folder, title, supply, swing):
    """Return a deck of the buffer with its clk_out and divider loads."""
    vdd = melbench.corner()["vdd"]
    step = 1 / (50 * FREQUENCY)
    deck = melbench.preamble(folder, title)
    deck += f"""
vbuf vdd_buf 0 {supply:g}
vrest vdd_rest 0 {vdd:g}

{divider.buffer_front(swing, FREQUENCY, "vdd_buf", "vdd_rest")}xdiv clkd vdd_rest 0 0 vdd_rest fb fb_div2 vdd_rest 0 divider

.option method=trap klu
.tran {step:.4g} {SETTLE + CYCLES / FREQUENCY:.4g} 0 {step:.4g}
.control
run
set numdgt=15
wrdata buffer.txt v(gp,gn) v(clk) v(clkd) i(vbuf)
.endc
.end
"""
    return deck


def simulate(name, supply, swing):
    """Run one buffer deck and return its figures."""
    folder = melbench.work_dir(name)
    (folder / "buffer.txt").unlink(missing_ok=True)
    title = f"cml2cmos at {supply:.3f} V with {swing:g} V differential input"
    print(f"running {title}", flush=True)
    melbench.run(buffer_deck(folder, title, supply, swing), folder, "buffer")
    table = melbench.read_table(folder / "buffer.txt", ["input", "clk", "clkd", "i_buf"])
    keep = np.concatenate(([True], np.diff(table["time"]) > 0))
    table = {key: values[keep] for key, values in table.items()}
    time = table["time"]

    # Judge clk at the threshold of its load, whose supply stays put
    level = melbench.corner()["vdd"] / 2

    # The cell inverts, so clk rises on the falling input crossing
    falling_input = crossings(time, table["input"], 0.0, rising=False)
    rising_input = crossings(time, table["input"], 0.0)
    rises = crossings(time, table["clk"], level)
    falls = crossings(time, table["clk"], level, rising=False)
    rises, falls = rises[rises > SETTLE], falls[falls > SETTLE]
    return dict(
        duty=divider.duty_cycle(time, table["clk"], level, settle=SETTLE),
        clkd_duty=divider.duty_cycle(time, table["clkd"], supply / 2, settle=SETTLE),
        rise_delay=edge_delay(falling_input, rises),
        fall_delay=edge_delay(rising_input, falls),
        power=mean_power(time, table["i_buf"], supply, SETTLE, time[-1]),
    )


def sensitivities(vdd, swing, tag):
    """Run three supplies at one swing and return the results and both edges' slopes."""
    supplies = (vdd - SUPPLY_STEP, vdd, vdd + SUPPLY_STEP)
    corner = melbench.corner()["name"]
    results = [simulate(f"b-buf-{corner}-{tag}-v{index}", supply, swing) for index, supply in enumerate(supplies)]
    for supply, result in zip(supplies, results):
        print(f"{tag} swing {swing:g} V at {supply:.3f} V: duty {result['duty']:.4f}, "
              f"clkd duty {result['clkd_duty']:.4f}, rise delay {result['rise_delay'] * 1e12:.1f} ps, "
              f"fall delay {result['fall_delay'] * 1e12:.1f} ps, power {result['power']:.2f} mW", flush=True)
    rise = slope(supplies, [result["rise_delay"] for result in results]) * 1e12
    fall = slope(supplies, [result["fall_delay"] for result in results]) * 1e12
    print(f"{tag} swing {swing:g} V: rise {rise:+.1f} ps/V, fall {fall:+.1f} ps/V", flush=True)
    return results, rise, fall


def main():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    corner = melbench.corner()
    vdd = corner["vdd"]
    print(f"buffer bench at {corner['name']}, {FREQUENCY / 1e9:.3f} GHz", flush=True)

    # Sweep the supply at the smallest and the nominal swing
    small, small_rise, small_fall = sensitivities(vdd, SMALL_SWING, "small")
    nominal, nominal_rise, nominal_fall = sensitivities(vdd, NOMINAL_SWING, "nominal")

    # Check the duty at a large swing too
    large = simulate(f"b-buf-{corner['name']}-large", vdd, LARGE_SWING)
    print(f"large swing {LARGE_SWING:g} V: duty {large['duty']:.4f}, clkd duty {large['clkd_duty']:.4f}",
          flush=True)

    centre = nominal[1]
    duties = [small[1]["duty"], centre["duty"], large["duty"]]
    figures = dict(
        clk_duty=centre["duty"],
        clk_duty_small=small[1]["duty"],
        clk_duty_worst=worst_duty(duties),
        clkd_duty_worst=worst_duty([small[1]["clkd_duty"], centre["clkd_duty"], large["clkd_duty"]]),
        delay_ps=centre["rise_delay"] * 1e12,
        delay_fall_ps=centre["fall_delay"] * 1e12,
        delay_sens_small_ps_v=small_rise,
        delay_sens_fall_small_ps_v=small_fall,
        delay_sens_ps_v=worst_magnitude([small_rise, nominal_rise]),
        delay_sens_fall_ps_v=worst_magnitude([small_fall, nominal_fall]),
        buf_power_mw=centre["power"],
    )
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (usage.ru_utime + usage.ru_stime)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")

    # Hold the edges and duty to their limits
    missed = [key for key in ("delay_sens_ps_v", "delay_sens_fall_ps_v")
              if abs(figures[key]) > SENSITIVITY_LIMIT]
    missed += [f"duty {duty:.4f}" for duty in duties if not DUTY_LIMITS[0] <= duty <= DUTY_LIMITS[1]]
    print("buffer limits " + ("met" if not missed else "missed: " + ", ".join(missed)), flush=True)


if __name__ == "__main__":
    main()
