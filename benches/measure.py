"""Waveform measurements used by the melclk benches."""
import numpy as np


class MeasureError(ValueError):
    """A waveform from which the figure cannot be taken."""


def crossings(time, value, level, rising=True):
    """Return the interpolated times at which value crosses level in one direction."""
    time, value = waveform(time, value, "value")
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, settle=0.0, minimum_cycles=10):
    """Return the mean frequency of the rising crossings after settle."""
    edges = crossings(time, value, level)
    edges = edges[edges >= settle]
    if edges.size < minimum_cycles + 1:
        raise MeasureError(f"only {edges.size} rising crossings after {settle:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def series(values, name, minimum=1):
    """Return values as a finite 1-D float array of at least minimum points."""
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, needs {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def scalar(value, name):
    """Return value as a finite float."""
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number") from error
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def waveform(time, value, name):
    """Return a checked waveform: equal arrays with time increasing."""
    time = series(time, "time", 2)
    value = series(value, name, 2)
    if time.shape != value.shape:
        raise MeasureError(f"time and {name} differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    return time, value


def edge_times(values, name):
    """Return edge times that must strictly increase."""
    edges = series(values, name)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} must increase")
    return edges


def phase_errors(ref_edges, fb_edges):
    """Return t_fb - t_ref for each reference edge, paired with the nearest feedback edge."""
    ref = edge_times(ref_edges, "reference edges")
    fb = edge_times(fb_edges, "feedback edges")
    after = np.clip(np.searchsorted(fb, ref), 1, max(fb.size - 1, 1))
    before = after - 1
    if fb.size == 1:
        nearest = np.zeros(ref.size, dtype=int)
    else:
        nearest = np.where(np.abs(fb[after] - ref) < np.abs(fb[before] - ref), after, before)
    return fb[nearest] - ref


def residual(errors, window=20):
    """Return the largest error magnitude over the last window of cycles."""
    values = series(errors, "errors", window)
    return float(np.max(np.abs(values[-window:])))


def settled(errors, window=20, tolerance=5e-12):
    """Return False while the mean error of the last window still moves from the window before."""
    values = series(errors, "errors", 2 * window)
    last = np.mean(values[-window:])
    before = np.mean(values[-2 * window:-window])
    return bool(abs(last - before) <= tolerance)


def step_error_pct(errors_a, errors_b, step, index_a, index_b=None, window=20):
    """Return the largest difference of two step responses in percent of the step.

    Each error record is indexed by reference cycle, with index_a and index_b the first
    cycle after the step in each (index_b defaults to index_a). Each response is taken
    relative to its own mean over the window of cycles before its step.
    """
    if index_b is None:
        index_b = index_a
    if min(index_a, index_b) < window:
        raise MeasureError(f"a step index leaves fewer than {window} cycles before the step")
    a = series(errors_a, "errors_a", index_a + 2)
    b = series(errors_b, "errors_b", index_b + 2)
    if scalar(step, "step") == 0:
        raise MeasureError("step must be non-zero")
    length = min(a.size - index_a, b.size - index_b)
    response_a = a[index_a:index_a + length] - np.mean(a[index_a - window:index_a])
    response_b = b[index_b:index_b + length] - np.mean(b[index_b - window:index_b])
    return float(100 * np.max(np.abs(response_a - response_b)) / abs(step))


def mean_power(time, current, vdd, start, stop):
    """Return the supply power in mW from the trapezoidal mean of the current over start..stop.

    The sign of the current is dropped, so ngspice's source current can be passed as it is.
    """
    t, i = waveform(time, current, "current")
    if scalar(vdd, "vdd") <= 0:
        raise MeasureError("vdd must be positive")
    if not (t[0] <= scalar(start, "start") < scalar(stop, "stop") <= t[-1]):
        raise MeasureError(f"window {start:g}..{stop:g} s is not inside the waveform")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    samples = np.interp(grid, t, i)
    average = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start)
    return float(1e3 * vdd * abs(average))


FILTER_GUESS = dict(r1=11e3, c1=45e-12, c2=1.1e-12, r3=5e3, c3=1e-12)


FILTER_NODES = ("vcp", "vctrl", "tuning")


def filter_polynomials(r1, c1, c2, r3, c3, control_cap=0.0, control_tau=0.0, node="vctrl"):
    """Return (numerator, shunt) in s, with the filter's node at numerator/(s shunt(s)) per amp of pump.

    The oscillator's control input loads vctrl with control_cap behind a resistor of time constant
    control_tau, and node "tuning" is that capacitor's node, which the oscillator follows. Without the
    input, shunt reduces to C2 (1 + s R1 C1)(1 + s R3 C3) + C1 (1 + s R3 C3) + C3 (1 + s R1 C1), and
    vctrl and tuning are the same node.
    """
    if node not in FILTER_NODES:
        raise MeasureError(f"unknown filter node {node!r}")
    zero = np.array([r1 * c1, 1.0])

    # vctrl to ground, divided by s: C3 (1 + s tau) + cap, over (1 + s tau)
    load = np.array([c3 * control_tau, c3 + control_cap])
    branch = np.polyadd(r3 * np.polymul([1.0, 0.0], load), [control_tau, 1.0])
    shunt = np.polyadd(np.polyadd(c2 * np.polymul(zero, branch), c1 * branch), np.polymul(load, zero))
    numerator = {"vcp": np.polymul(zero, branch), "vctrl": np.polymul(zero, [control_tau, 1.0]),
                 "tuning": zero}[node]
    return np.trim_zeros(numerator, "f"), np.trim_zeros(shunt, "f")


def filter_transimpedance(freq, r1, c1, c2, r3, c3, node="vctrl", control_cap=0.0, control_tau=0.0):
    """Return the transimpedance node/icp of the third-order filter: vctrl, vcp or the tuning node."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    numerator, shunt = filter_polynomials(r1, c1, c2, r3, c3, control_cap, control_tau, node)
    return np.polyval(numerator, s) / (s * np.polyval(shunt, s))


def complex_series(values, name, shape):
    """Return values as a finite, non-zero complex array of the given shape."""
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.shape != shape:
        raise MeasureError(f"{name} does not match the frequencies in shape")
    if not np.all(np.isfinite(array)) or np.any(array == 0):
        raise MeasureError(f"{name} holds a zero or non-finite value")
    return array


def fit_filter(freq, impedance, guess=None, vcp_impedance=None):
    """Fit R1, C1, C2, R3 and C3 to a measured complex transimpedance vctrl/icp.

    vctrl/icp alone fixes only four combinations of the five elements (R1*C1, the total
    capacitance and two more), so every member of a one-parameter family gives the same
    loop. The fit then returns the member nearest the hand values. Pass vcp/icp as well
    to pin all five.
    """
    from scipy.optimize import least_squares

    f = series(freq, "frequency", 6)
    if np.any(f <= 0):
        raise MeasureError("frequency must be positive")
    targets = [("vctrl", complex_series(impedance, "impedance", f.shape))]
    if vcp_impedance is not None:
        targets.append(("vcp", complex_series(vcp_impedance, "vcp impedance", f.shape)))

    # Fit log values against the relative complex error, weakly held to the hand values
    names = list(FILTER_GUESS)
    start = np.log([dict(FILTER_GUESS, **(guess or {}))[name] for name in names])

    def misfit(logs):
        parts = []
        for node, z in targets:
            relative = (filter_transimpedance(f, *np.exp(logs), node=node) - z) / np.abs(z)
            parts += [relative.real, relative.imag]
        return np.concatenate(parts)

    def objective(logs):
        return np.concatenate((misfit(logs), 1e-3 * (logs - start)))

    result = least_squares(objective, start, bounds=(start - 3, start + 3), method="trf",
                           xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=5000)
    worst = np.max(np.abs(misfit(result.x)))
    if not result.success or worst > 0.05:
        raise MeasureError(f"filter fit failed, worst relative misfit {worst:.3g}")
    return dict(zip(names, (float(value) for value in np.exp(result.x))))


def settled_before(errors, index, window=20, tolerance=5e-12):
    """Return the settled check of the cycles before index, the first cycle after a step."""
    values = series(errors, "errors", 2 * window)
    if not 2 * window <= int(index) <= values.size:
        raise MeasureError(f"the step at cycle {index} leaves fewer than {2 * window} cycles before it")
    return settled(values[:int(index)], window, tolerance)


def cycle_counts(clock_edges, fb_edges):
    """Return the number of clock edges in each feedback period, from one feedback edge up to the next."""
    clock = edge_times(clock_edges, "clock edges")
    fb = edge_times(fb_edges, "feedback edges")
    if fb.size < 2:
        raise MeasureError("fewer than two feedback edges")
    if clock[0] > fb[0] or clock[-1] < fb[-1]:
        raise MeasureError("the clock edges do not span the feedback edges")
    return np.diff(np.searchsorted(clock, fb))


def correction_sign_ok(errors, control_change, minimum=20e-12):
    """Return True when the loop corrects an imposed phase offset the right way.

    A lagging feedback edge (positive error) needs a higher frequency, so the control voltage must
    rise, and the error must end smaller than it started; a leading edge the reverse.
    """
    values = series(errors, "errors", 3)
    change = scalar(control_change, "control change")
    first = values[0]
    if abs(first) < minimum:
        raise MeasureError(f"the first error {first * 1e12:.1f} ps is no imposed offset")
    return bool(np.sign(change) == np.sign(first) and abs(values[-1]) < abs(first))


def control_input_fit(time, voltage, current, step_at, span, quiet, taus, lead=0.0):
    """Fit a control input as a capacitance behind a resistor and return c, tau and its DC current.

    current flows into the input. The DC current is its mean over quiet before step_at. From lead
    before step_at the capacitor node follows voltage through tau; for each tau the capacitance is
    the least-squares ratio of the charge taken (less the DC current) to that node's rise.
    """
    time, voltage = waveform(time, voltage, "voltage")
    time, current = waveform(time, current, "current")
    if not (span > 0 and quiet > 0 and time[0] <= step_at - quiet and step_at + span <= time[-1]):
        raise MeasureError("the record does not hold the quiet time before the step and the span after it")
    before = (time >= step_at - quiet) & (time < step_at)
    if np.count_nonzero(before) < 2:
        raise MeasureError("too few points before the step")
    leak = np.trapezoid(current[before], time[before]) / (time[before][-1] - time[before][0])
    after = (time >= step_at - lead) & (time <= step_at + span)
    t, rise = time[after], voltage[after] - voltage[after][0]
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (0.5 * (current[after][1:] + current[after][:-1]) - leak))))
    if np.ptp(rise) < 1e-3 or charge[-1] * rise[-1] <= 0:
        raise MeasureError("the input took no charge in the direction of the step")

    # Follow the capacitor node for every tau at once, exactly for a piecewise-linear voltage
    taus = np.asarray(taus, dtype=float)
    node = np.zeros((rise.size, taus.size))
    for index in range(1, rise.size):
        h = t[index] - t[index - 1]
        slope = (rise[index] - rise[index - 1]) / h
        decay = np.exp(-h / taus)
        node[index] = rise[index] - slope * taus + (node[index - 1] - rise[index - 1] + slope * taus) * decay
    caps = charge @ node / np.sum(node ** 2, axis=0)
    best = int(np.argmin(np.sum((charge[:, None] - caps * node) ** 2, axis=0)))
    if caps[best] <= 0:
        raise MeasureError("the control input fits no positive capacitance")
    if best in (0, taus.size - 1):
        raise MeasureError(f"the control input time constant {taus[best] * 1e9:.2f} ns sits at the end of the search")
    return float(caps[best]), float(taus[best]), float(leak)
