"""Continuous-time linear loop model."""
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import optimize, signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from model import loop  # noqa: E402


class LinearResponse(NamedTuple):
    bandwidth: float
    phase_margin: float
    kvco: float
    ref_edges: np.ndarray
    errors: np.ndarray


def loop_constant(values):
    """Return Icp*Kvco/N in A*Hz/V, with the mean pump current and the gain at the lock point."""
    icp = 0.5 * (values["icp_up"] + values["icp_dn"])
    kvco = loop.tuning_gain(values, loop.lock_voltage(values))
    return icp * kvco / values["n"], kvco


def filter_elements(values):
    """Return the filter's elements and the oscillator's control input from a parameter set."""
    elements = {key: values[key] for key in ("r1", "c1", "c2", "r3", "c3")}
    return dict(elements, control_cap=values.get("control_cap", 0.0), control_tau=values.get("control_tau", 0.0))


def open_loop(values, freq):
    """Return the open-loop gain Icp*Z(s)*Kvco/(N*s) at the given frequencies."""
    constant, _ = loop_constant(values)
    freq = np.asarray(freq, dtype=float)
    impedance = measure.filter_transimpedance(freq, **filter_elements(values), node="tuning")
    return constant * impedance / (2j * np.pi * freq)


def error_system(values):
    """Return E(s)/D(s) = 1/(1 + G(s)) for a delay D of the reference, as a transfer function."""
    constant, _ = loop_constant(values)

    # G = K (1 + s R1 C1)/(s^2 shunt(s))
    zero, shunt = measure.filter_polynomials(**filter_elements(values), node="tuning")
    plant = np.polymul([1.0, 0.0, 0.0], shunt)
    forward = constant * zero
    return signal.TransferFunction(plant, np.polyadd(plant, forward))


def step_response(system, times):
    """Return the exact unit-step response of a transfer function at arbitrary times.

    The modal form is used because expm overflows on the stiff poles of a filter with
    a negligible C2 or C3.
    """
    space = system.to_ss()
    poles, modes = np.linalg.eig(space.A)
    into = np.linalg.solve(modes, space.B)[:, 0]
    out = (space.C @ modes)[0]
    t = np.asarray(times, dtype=float)[:, None]
    integral = np.expm1(poles * t) / poles
    return np.real(integral @ (out * into)) + float(space.D[0, 0])


def linear_response(params=None, advance=None):
    """Return bandwidth, phase margin and the linear phase-step error at each reference edge.

    The step response is advanced by half a reference period by default, because the pump
    delivers its charge at the edge and not spread over the cycle.
    """
    values = loop.settings(params)
    period = 1 / values["fref"]
    if advance is None:
        advance = period / 2

    # Find the unity-gain frequency and the phase margin
    def excess(logf):
        return np.log(np.abs(open_loop(values, np.exp(logf))))

    bandwidth = float(np.exp(optimize.brentq(excess, np.log(1e3), np.log(values["fref"]))))
    phase_margin = float(180 + np.degrees(np.angle(open_loop(values, bandwidth))))
    if phase_margin > 180:
        phase_margin -= 360

    # Sample the step response at the reference edges
    edges = loop.reference_edges(values)
    first = np.searchsorted(edges, values["step_at"], side="right")
    since = np.clip(edges - edges[first] + advance, 0, None)
    errors = np.zeros(edges.size)
    errors[first:] = -values["step"] * step_response(error_system(values), since[first:])
    _, kvco = loop_constant(values)
    return LinearResponse(bandwidth, phase_margin, kvco, edges, errors)
