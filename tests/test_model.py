"""Tests of the behavioural loop model."""
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import melbench  # noqa: E402
from model import linear, loop  # noqa: E402

FILTER = dict(r1=11e3, c1=45e-12, c2=1.1e-12, r3=5e3, c3=1e-12)


@pytest.fixture(scope="module", autouse=True)
def models():
    loop.compile_models()


def osdi_lines():
    return "\n".join(f"pre_osdi {loop.OSDI / name}" for name in ("vco.osdi", "lpf.osdi"))


# Verilog-A blocks on their own

def test_filter_matches_its_transimpedance(tmp_path):
    elements = " ".join(f"{name}={value:g}" for name, value in FILTER.items())
    deck = (f"* filter transimpedance\niin 0 vcp dc 0 ac 1\nrdc vcp 0 1e15\n"
            f"nfilter vcp vctrl vc1 0 filter\n.model filter lpf {elements}\n"
            f".control\n{osdi_lines()}\nset wr_singlescale\nac dec 10 10k 1g\n"
            f"wrdata filter.txt v(vctrl) v(vcp)\n.endc\n.end\n")
    melbench.run(deck, tmp_path, "filter")
    data = np.loadtxt(tmp_path / "filter.txt")
    freq = data[:, 0]
    for column, node in ((1, "vctrl"), (3, "vcp")):
        simulated = data[:, column] + 1j * data[:, column + 1]
        expected = measure.filter_transimpedance(freq, **FILTER, node=node)
        worst = np.max(np.abs(simulated / expected - 1))
        print(f"{node}: worst relative difference {worst:.2e}")
        assert worst < 1e-6


def test_filter_resistors_give_thermal_noise(tmp_path):
    elements = " ".join(f"{name}={value:g}" for name, value in FILTER.items())
    deck = (f"* filter noise\niin 0 vcp dc 0 ac 1\nrdc vcp 0 1e15 noisy=0\n"
            f"nfilter vcp vctrl vc1 0 filter\n.model filter lpf {elements}\n"
            f".control\n{osdi_lines()}\nset wr_singlescale\nnoise v(vctrl) iin dec 5 10k 100meg\n"
            f"setplot noise1\nwrdata noise.txt onoise_spectrum\n.endc\n.end\n")
    melbench.run(deck, tmp_path, "noise")
    freq, simulated = np.loadtxt(tmp_path / "noise.txt").T

    # Solve the filter's nodes for each resistor's noise current
    boltzmann, kelvin = 1.380649e-23, 300.15
    r1, c1, c2, r3, c3 = (FILTER[name] for name in ("r1", "c1", "c2", "r3", "c3"))
    expected = []
    for f in freq:
        s = 2j * np.pi * f
        nodes = np.array([[s * c2 + 1 / r1 + 1 / r3, -1 / r1, -1 / r3],
                          [-1 / r1, 1 / r1 + s * c1, 0], [-1 / r3, 0, 1 / r3 + s * c3]])
        total = 0.0
        for resistor, other in ((r1, 1), (r3, 2)):
            source = np.zeros(3, dtype=complex)
            source[0], source[other] = 1, -1
            total += 4 * boltzmann * kelvin / resistor * abs(np.linalg.solve(nodes, source)[2]) ** 2
        expected.append(np.sqrt(total))
    print(f"vctrl noise at 10 kHz {simulated[0] * 1e9:.2f} nV/rtHz")
    assert np.allclose(simulated, expected, rtol=1e-4)


def test_oscillator_follows_its_tuning_curve(tmp_path):
    vctrl, f0, k1, k2 = 1.1, 3.125e9, 110e6, -40e6
    expected = f0 + k1 * 0.2 + k2 * 0.04
    deck = (f"* oscillator tuning\nvctrl vctrl 0 {vctrl}\nnosc vctrl div phase 0 oscillator\n"
            f".model oscillator vco f0={f0} v0=0.9 k1={k1} k2={k2} n=24 phase0=0.25\n"
            f".tran 20p 200n 0 50p\n.control\n{osdi_lines()}\nset numdgt=15\nset wr_singlescale\n"
            f"run\nwrdata osc.txt v(div) v(phase)\n.endc\n.end\n")
    melbench.run(deck, tmp_path, "osc")
    sim_time, div, phase = np.loadtxt(tmp_path / "osc.txt").T
    divided = measure.frequency(sim_time, div, 0.9)
    print(f"divided {divided / 1e6:.4f} MHz, expected {expected / 24e6:.4f} MHz")
    assert divided == pytest.approx(expected / 24, rel=1e-6)
    assert phase[-1] / sim_time[-1] == pytest.approx(expected, rel=1e-6)

    # First divider edge where phase/N + phase0 reaches one
    first = measure.crossings(sim_time, div, 0.9)[0]
    assert first == pytest.approx(0.75 * 24 / expected, abs=1e-13)


# Linear model

def test_linear_second_order_answer():
    # With C2, C3 and R3 negligible, |G| = 1 at w^4 = K^2 (1 + (w R1 C1)^2) / C1^2
    params = dict(r1=10e3, c1=50e-12, c2=1e-18, r3=1e-3, c3=1e-18)
    constant = 200e-6 * 110e6 / 25
    tau = params["r1"] * params["c1"]
    a = (constant / params["c1"]) ** 2
    omega = np.sqrt((a * tau ** 2 + np.sqrt((a * tau ** 2) ** 2 + 4 * a)) / 2)
    response = linear.linear_response(params)
    print(f"bandwidth {response.bandwidth / 1e6:.4f} MHz, margin {response.phase_margin:.3f} deg")
    assert response.bandwidth == pytest.approx(omega / (2 * np.pi), rel=1e-4)
    assert response.phase_margin == pytest.approx(np.degrees(np.arctan(omega * tau)), abs=0.01)
    assert np.all(np.isfinite(response.errors))


def test_linear_step_starts_at_the_step_and_decays():
    response = linear.linear_response()
    first = np.searchsorted(response.ref_edges, 0.5e-6)
    assert np.all(response.errors[:first] == 0)
    assert response.errors[first] == pytest.approx(-0.5e-9, rel=0.01)
    assert abs(response.errors[-1]) < 5e-12


# ngspice loop

def test_hold_keeps_the_pump_off(tmp_path):
    run = loop.run_loop(dict(preset=0.8, hold_until=1e-6, stop=0.2e-6), tmp_path)
    slip = np.polyfit(np.arange(20), run.errors[:20], 1)[0]
    expected = 8e-9 * 11e6 / (3.125e9 - 11e6)
    print(f"slip {slip * 1e12:.3f} ps a cycle, expected {expected * 1e12:.3f}")
    assert slip == pytest.approx(expected, rel=1e-3)
    assert np.ptp(run.vctrl) < 1e-6


def test_presets_share_their_charge_while_held(tmp_path):
    presets = dict(preset=0.8, preset_c1=0.7, preset_vcp=0.85)
    run = loop.run_loop(dict(presets, hold_until=1e-6, stop=0.5e-6), tmp_path)
    shared = (45 * 0.7 + 1.1 * 0.85 + 1 * 0.8) / 47.1
    print(f"vctrl from {run.vctrl[0]:.4f} V to {run.vctrl[-1]:.4f} V, expected {shared:.4f} V")
    assert run.vctrl[0] == pytest.approx(0.8, abs=1e-6)
    assert run.vctrl[-1] == pytest.approx(shared, abs=1e-4)


def test_loop_step_matches_linear_model(tmp_path):
    started = time.perf_counter()
    ref_edges, errors = loop.run_loop({}, tmp_path)
    seconds = time.perf_counter() - started
    response = linear.linear_response()
    index = int(np.searchsorted(ref_edges, 0.5e-6))
    agreement = measure.step_error_pct(errors, response.errors, 0.5e-9, index)
    print(f"loop run {seconds:.1f} s, bandwidth {response.bandwidth / 1e6:.3f} MHz, "
          f"margin {response.phase_margin:.1f} deg")
    print(f"peak {errors[index:].min() * 1e12:.1f} ps, overshoot {errors[index:].max() * 1e12:.1f} ps, "
          f"residual {measure.residual(errors) * 1e12:.2f} ps, agreement {agreement:.2f} %")
    assert np.allclose(ref_edges, response.ref_edges[:ref_edges.size], atol=1e-12)
    assert np.max(np.abs(errors[:index])) < 1e-12
    assert errors[index] == pytest.approx(-0.5e-9, rel=0.01)
    assert agreement < 3.0
    assert measure.residual(errors) < 5e-12
    assert measure.settled(errors)
    assert seconds < 30


def test_loop_locks_from_a_frequency_and_phase_offset(tmp_path):
    run = loop.run_loop(dict(preset=0.75, initial_error=1.5e-9), tmp_path)
    print(f"first error {run.errors[0] * 1e12:.1f} ps, largest {np.max(run.errors) * 1e12:.1f} ps, "
          f"residual {measure.residual(run.errors) * 1e12:.2f} ps")
    assert run.errors[0] == pytest.approx(1.5e-9, abs=1e-12)
    assert measure.residual(run.errors) < 5e-12
    assert measure.settled(run.errors)
    assert run.vctrl[-1] == pytest.approx(0.9, abs=2e-3)


def test_pump_mismatch_leaves_a_static_lead(tmp_path):
    # A stronger up current must be balanced by a longer down pulse, so fb leads
    run = loop.run_loop(dict(icp_up=220e-6, icp_dn=180e-6, step=0.0), tmp_path)
    static = np.mean(run.errors[-20:])
    print(f"static error {static * 1e12:.2f} ps")
    assert -45e-12 < static < -20e-12
