#!/usr/bin/env python3
"""Oscillator bench: band map, fine tuning, swing and start-up."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import melbench  # noqa: E402

BANDS = 16
WORKERS = 3
STEP = 8e-12
EN_TIME = 5e-9
START_WINDOW = 160e-9
SETTLE = 20e-9
MEASURE = 8e-9
PRESET_NODES = ("gp", "gn", "vctrl", "xv.xcore.sp", "xv.xcore.sn", "xv.xcore.vctb", "xv.xcore.vba",
                "xv.xcore.vbb", "xv.xcore.vsp", "xv.xcore.vsn", "xv.xcore.vgpa", "xv.xcore.vgna",
                "xv.xcore.vgpb", "xv.xcore.vgnb", "itail")
TARGETS = (3.0e9, 3.125e9)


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


def schedule(levels):
    """Return the measurement windows (start, stop) and the vctrl PWL for the stepped levels."""
    points = [(0.0, levels[0])]
    windows = [(START_WINDOW - MEASURE, START_WINDOW)]
    time = START_WINDOW
    for level in levels[1:]:
        points += [(time, points[-1][1]), (time + 1e-9, level)]
        windows.append((time + SETTLE, time + SETTLE + MEASURE))
        time += SETTLE + MEASURE
    return points, windows, time


def deck_text(folder, band, levels):
    vdd = melbench.corner()["vdd"]
    points, windows, stop = schedule(levels)
    pwl = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    bits = band_bits(band)
    sources = "".join(f"Vb{bit} b{bit}s 0 {value * vdd:g}\nRb{bit} b{bit}s b{bit} 1k\n"
                      for bit, value in enumerate(bits))
    text = melbench.preamble(folder, f"osc band {band}") + f"""
* supplies, measured separately
Vdd vdd 0 {{vdd}}
Vddb vddb 0 {{vdd}}

* enable with a real edge
Ven ens 0 pwl(0 0 {EN_TIME:g} 0 {EN_TIME + 100e-12:g} {{vdd}})
Ren ens en 1k
Xbias en itail icp vddb 0 bias

* pump reference load
Xcp icp icp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1

* control voltage through a pump-like impedance
Vc vcs 0 pwl({pwl})
Rc vcs vctrl 1k
Cc vctrl 0 2p

* band code
{sources}
Xv gp gn vctrl b0 b1 b2 b3 itail vdd 0 vco

* seed for the differential mode
Cseed gp 0 1f

* load of the buffer input, estimated
Cbp gp 0 10f
Cbn gn 0 10f

.option method=trap
.tran {STEP:g} {stop:.6g} 0 {STEP:g}
.control
set num_threads=1
set wr_singlescale
run
wrdata wave.txt v(gp) v(gn) i(vdd) i(vddb)
"""
    last = windows[-1]
    for node in PRESET_NODES:
        label = node.replace(".", "_")
        text += f"meas tran node_{label} avg {'v(' + node + ')'} from={last[0]:.6g} to={last[1]:.6g}\n"
    text += ".endc\n.end\n"
    return text, windows


def run_band(band, levels, folder):
    """Simulate one band and return its frequencies, swing, start-up and node voltages."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, windows = deck_text(folder, band, levels)
    figures = melbench.run(deck, folder, f"band{band}")
    data = np.loadtxt(folder / "wave.txt", ndmin=2)
    if data.shape[1] != 5:
        raise melbench.BenchError(f"band {band}: expected 5 columns in wave.txt, found {data.shape[1]}")
    time, gp, gn, supply, supply_bias = data.T
    differential = gp - gn
    common = (gp + gn) / 2
    result = dict(band=band, levels=list(levels), freq=[], swing=[], cm_ratio=[], power=[])
    vdd = melbench.corner()["vdd"]
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        result["freq"].append(measure.frequency(time[inside], differential[inside], 0.0))
        # swing is the peak of v(gp) - v(gn), half its peak-to-peak
        swing = np.ptp(differential[inside]) / 2
        result["swing"].append(swing)
        result["cm_ratio"].append(np.ptp(common[inside]) / (2 * swing))
        result["power"].append(-vdd * (supply[inside].mean() + supply_bias[inside].mean()))
    result["startup"] = startup_time(time, differential, windows[0], EN_TIME)
    result["nodes"] = {}
    for node in PRESET_NODES:
        key = "node_" + node.replace(".", "_").lower()
        if key not in figures:
            raise melbench.BenchError(f"band {band}: node voltage {node} not measured")
        result["nodes"][node] = figures[key]
    return result


def tuning(band, levels, folder, corner=None):
    """Return the frequencies (Hz) of one band at the given vctrl levels and the node voltages at the last.

    The corner comes from the environment (MELCLK_CORNER or signoff's), or from corner if given.
    """
    import os
    saved = os.environ.get("MELCLK_CORNER")
    if corner is not None:
        os.environ["MELCLK_CORNER"] = corner
    try:
        result = run_band(band, levels, folder)
    finally:
        if corner is not None:
            if saved is None:
                os.environ.pop("MELCLK_CORNER", None)
            else:
                os.environ["MELCLK_CORNER"] = saved
    return result["freq"], result["nodes"]


def startup_time(time, differential, first_window, enable_time):
    """Return the time from the enable edge until the swing first reaches 90% of its settled peak."""
    inside = (time >= first_window[0]) & (time <= first_window[1])
    settled = np.max(np.abs(differential[inside]))
    if settled < 0.05:
        raise measure.MeasureError("no oscillation in the first window")
    reached = np.nonzero(np.abs(differential) >= 0.9 * settled)[0]
    return time[reached[0]] - enable_time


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


def main():
    values = melbench.corner()
    vdd = values["vdd"]
    levels = window_levels(vdd)
    prefix = f"a-osc-{values['name']}"
    print(f"osc bench at {values['name']}: {BANDS} bands, levels {', '.join(f'{v:.3g}' for v in levels)} V",
          flush=True)

    def job(band):
        folder = melbench.work_dir(f"{prefix}-band{band:02d}")
        result = run_band(band, levels, folder)
        freqs = " ".join(f"{f / 1e9:.4f}" for f in result["freq"])
        print(f"band {band:2d}: {freqs} GHz", flush=True)
        return result

    failed = False
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {band: pool.submit(job, band) for band in range(BANDS)}
        for band, future in futures.items():
            try:
                results[band] = future.result()
            except (melbench.BenchError, measure.MeasureError) as error:
                print(f"band {band}: failed: {error}", flush=True)
                failed = True
    if failed:
        return 1

    low = np.array([results[b]["freq"][0] for b in range(BANDS)])
    middle = np.array([results[b]["freq"][3] for b in range(BANDS)])
    high = np.array([results[b]["freq"][-1] for b in range(BANDS)])
    up, down = reach_steps(low, middle, high)
    step = band_steps(middle)
    central = int(np.argmin(np.abs(middle - TARGETS[1])))
    centres, slopes = kvco_curve(levels, results[central]["freq"])
    inner = (centres >= levels[1]) & (centres <= levels[-2])
    swings = np.array([s for b in range(BANDS) for s in results[b]["swing"]])
    print(f"Kvco of band {central} (vctrl V, MHz/V): "
          + ", ".join(f"{c:.3f} {s / 1e6:.1f}" for c, s in zip(centres, slopes)))

    print(f"fmin_ghz = {low.min() / 1e9:.4f}")
    print(f"fmax_ghz = {high.max() / 1e9:.4f}")
    print(f"band_overlap = {band_overlap(low, middle, high):.3f}")
    print(f"fine_steps = {np.min((high - low) / step):.2f}")
    print(f"reach_up_steps = {up:.2f}")
    print(f"reach_down_steps = {down:.2f}")
    print(f"band0_mid_ghz = {middle[0] / 1e9:.4f}")
    print(f"band15_mid_ghz = {middle[-1] / 1e9:.4f}")
    print(f"band_step_mhz = {np.mean(np.diff(middle)) / 1e6:.2f}")
    print(f"kvco_mhz_v = {(results[central]['freq'][4] - results[central]['freq'][2]) / 0.3 / 1e6:.1f}")
    print(f"kvco_ratio = {slopes[inner].max() / slopes[inner].min():.3f}")
    print(f"swing_v = {results[central]['swing'][3]:.3f}")
    print(f"swing_min_v = {swings.min():.3f}")
    print(f"swing_max_v = {swings.max():.3f}")
    print(f"startup_ns = {max(results[b]['startup'] for b in range(BANDS)) * 1e9:.1f}")
    print(f"power_mw = {max(max(results[b]['power']) for b in range(BANDS)) * 1e3:.3f}")
    print(f"cm_ratio = {max(max(results[b]['cm_ratio']) for b in range(BANDS)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
