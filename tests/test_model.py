"""Tests of the behavioural loop model."""
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import melbench  # noqa: E402
import osc  # noqa: E402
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


def test_linear_control_input_matches_nodal_analysis():
    params = dict(r1=6.3e3, c1=74e-12, c2=0.25e-12, r3=1.0e3, c3=0.25e-12, tuning=(250e6,))
    control = dict(control_cap=1.2e-12, control_tau=8e-9)
    freq = np.logspace(4, 8.5, 60)
    plain = linear.open_loop(loop.settings(params), freq)
    loaded = linear.open_loop(loop.settings(dict(params, **control)), freq)
    assert np.allclose(plain, linear.open_loop(loop.settings(dict(params, control_cap=0.0)), freq), rtol=1e-12)

    # vcp, then vctrl through R3, then the oscillator's node behind the input resistor
    s = 2j * np.pi * freq
    resistor = control["control_tau"] / control["control_cap"]
    inner = 1 / (s * params["c3"] + 1 / (resistor + 1 / (s * control["control_cap"])))
    vcp = 1 / (s * params["c2"] + 1 / (params["r1"] + 1 / (s * params["c1"])) + 1 / (params["r3"] + inner))
    node = vcp * inner / (params["r3"] + inner) / (1 + s * control["control_tau"])
    constant = 200e-6 * 250e6 / 25
    assert np.allclose(loaded, constant * node / s, rtol=1e-9)

    # The input costs phase margin, and more with a slower input
    margins = [linear.linear_response(dict(params, control_cap=1.2e-12, control_tau=tau)).phase_margin
               for tau in (0.0, 4e-9, 8e-9)]
    print("phase margin with tau 0, 4, 8 ns: " + ", ".join(f"{m:.2f}" for m in margins))
    assert margins[0] > margins[1] > margins[2]


def test_filter_nodes_with_control_input_match_nodal_analysis():
    elements = dict(r1=6.3e3, c1=74e-12, c2=0.25e-12, r3=1.0e3, c3=0.25e-12)
    cap, tau = 1.2e-12, 8e-9
    freq = np.logspace(4, 9, 50)
    s = 2j * np.pi * freq

    # Solve vcp, vctrl and the input's inner node for a unit pump current
    resistor = tau / cap
    inner = 1 / (s * elements["c3"] + 1 / (resistor + 1 / (s * cap)))
    vcp = 1 / (s * elements["c2"] + 1 / (elements["r1"] + 1 / (s * elements["c1"])) + 1 / (elements["r3"] + inner))
    vctrl = vcp * inner / (elements["r3"] + inner)
    expected = dict(vcp=vcp, vctrl=vctrl, tuning=vctrl / (1 + s * tau))
    for node, value in expected.items():
        z = measure.filter_transimpedance(freq, **elements, node=node, control_cap=cap, control_tau=tau)
        print(f"{node}: worst relative difference {np.max(np.abs(z / value - 1)):.2e}")
        assert np.allclose(z, value, rtol=1e-9)

    # Without the input, vctrl and the tuning node are the same
    plain = measure.filter_transimpedance(freq, **elements)
    assert np.allclose(plain, measure.filter_transimpedance(freq, **elements, node="tuning"), rtol=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.filter_polynomials(**elements, node="vc1")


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


def test_loop_with_control_input_matches_linear_model(tmp_path):
    control = dict(control_cap=1.2e-12, control_tau=8e-9, control_leak=0.0)
    ref_edges, errors = loop.run_loop(control, tmp_path)
    response = linear.linear_response(control)
    plain = linear.linear_response()
    index = int(np.searchsorted(ref_edges, 0.5e-6))
    agreement = measure.step_error_pct(errors, response.errors, 0.5e-9, index)
    against_plain = measure.step_error_pct(errors, plain.errors, 0.5e-9, index)
    print(f"margin {response.phase_margin:.1f} deg (without the input {plain.phase_margin:.1f}), "
          f"agreement {agreement:.2f} % with the input, {against_plain:.2f} % without")
    assert "rcontrol vctrl vtune 6.666667e+03" in loop.deck(loop.settings(control))
    assert "noscillator vtune div phase 0 oscillator" in loop.deck(loop.settings(control))
    assert agreement < 3.0
    assert against_plain > 2 * agreement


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


# Oscillator with bands and enable

def test_band_oscillator_decodes_the_code_and_waits_for_en(tmp_path):
    bands = " ".join(f"fb{index}={2.75e9 + 40e6 * index:g}" for index in range(16))
    deck = (f"* band oscillator\nvctrl vctrl 0 1.0\nvb0 b0 0 1.8\nvb1 b1 0 0\nvb2 b2 0 1.8\nvb3 b3 0 0\n"
            f"ven en 0 pwl(0 0 100n 0 100.1n 1.8)\n"
            f"nosc vctrl b0 b1 b2 b3 en 0 div div2 phase 0 oscillator\n"
            f".model oscillator vco_bands {bands} fref_band=3.125e9 k1=150e6 n=25 start_delay=50n\n"
            f".tran 50p 500n 0 100p\n.control\npre_osdi {loop.OSDI / 'vco_bands.osdi'}\nset numdgt=15\n"
            f"set wr_singlescale\nrun\nwrdata osc.txt v(div) v(div2) v(phase)\n.endc\n.end\n")
    melbench.run(deck, tmp_path, "osc")
    sim_time, div, div2, phase = np.loadtxt(tmp_path / "osc.txt").T
    fmid = 2.75e9 + 40e6 * 5
    expected = fmid + (fmid / 3.125e9) ** 3 * 150e6 * 0.1
    late = sim_time > 300e-9
    divided = measure.frequency(sim_time[late], div[late], 0.9)
    halved = measure.frequency(sim_time[late], div2[late], 0.9)
    print(f"band 5: divided {divided / 1e6:.4f} MHz, expected {expected / 25e6:.4f} MHz, "
          f"halved {halved / 1e6:.4f} MHz")
    assert divided == pytest.approx(expected / 25, rel=1e-6)
    assert halved == pytest.approx(expected / 50, rel=1e-6)
    assert np.ptp(phase[sim_time < 100e-9]) == 0

    # The start-up lag crosses one half at start_delay after en
    started = sim_time[np.argmax(phase > 0.5 * expected * 1e-9)]
    assert 140e-9 < started < 170e-9


# Cold start with the logic

def test_cold_start_search_then_lock(tmp_path):
    bands = tuple(2.8583e9 + 29.09e6 * np.arange(16))
    run = loop.run_cold_start(dict(bands=bands, tuning=(137e6,), n=25, max_step=1e-9, hold_after_lock=2e-6),
                              tmp_path)
    lock, settled = (run.lock - run.started) * 1e6, (run.settled - run.started) * 1e6
    held = (run.ref_edges[-1] - run.lock) * 1e6
    print(f"band {run.band}, lock {lock:.2f} us, settled {settled:.2f} us, run ends {held:.2f} us after lock, "
          f"run {run.seconds:.0f} s")
    assert run.band in (8, 9)
    assert run.settled < run.lock
    assert 8 < lock < 20
    assert run.lock_held
    assert 1.95 < held < 2.05
    print(f"search counts {run.search.counts} on bands {run.search.bands}, phase {run.search.phase:.1f} deg")
    assert len(run.search.counts) == 5 and run.search.bands[0] == 8
    assert run.search.bands[-1] in (run.band, run.band + 1, run.band - 1)


def test_cold_deck_stops_only_when_asked():
    library = Path("cosim.so")
    plain = loop.cold_deck(loop.cold_settings(), library)
    held = loop.cold_deck(loop.cold_settings(dict(hold_after_lock=3e-6)), library)
    assert "stop when" not in plain and "held" not in plain
    assert "stop when v(held) > 3\n" in held
    assert held.index("stop when") < held.index("\nrun\n")


def test_settle_time_and_first_rise():
    edges = np.arange(100) * 8e-9
    errors = np.where(np.arange(100) < 40, 1e-9, 1e-12)
    errors[60] = 60e-12
    assert loop.settle_time(edges, errors, 50e-12) == pytest.approx(edges[61])
    assert loop.settle_time(edges, errors, 50e-12, minimum=50) is None
    ramp = np.linspace(0, 1, 11)
    assert loop.first_rise(np.arange(11.0), ramp, 0.55) == pytest.approx(5.5)
    assert loop.first_rise(np.arange(11.0), np.zeros(11), 0.5) is None


def test_cold_settings_refuse_bad_maps():
    with pytest.raises(ValueError):
        loop.cold_settings(dict(bands=(3e9,) * 15))
    with pytest.raises(ValueError):
        loop.cold_settings(dict(n=26))
    with pytest.raises(KeyError):
        loop.cold_settings(dict(band=3))


def test_cold_settings_place_the_starting_phase():
    assert loop.cold_settings()["phase0"] == pytest.approx(loop.DIVIDER_PHASE)
    assert loop.cold_settings(dict(start_phase=0.3))["phase0"] == pytest.approx(loop.DIVIDER_PHASE + 0.6)
    deck = loop.cold_deck(loop.cold_settings(dict(start_phase=0.3)), Path("cosim.so"))
    assert f"phase0={loop.DIVIDER_PHASE + 0.6:.9f}" in deck
    for wrong in (1.0, -0.1):
        with pytest.raises(ValueError):
            loop.cold_settings(dict(start_phase=wrong))


def test_start_phases_cover_fb_div2_and_differ_in_each_half():
    phases = np.array(loop.start_phases(8))
    ordered = np.sort(phases)
    gaps = np.diff(np.append(ordered, ordered[0] + 1))
    print(f"phases {np.round(phases * 360, 1)} deg, widest gap {gaps.max() * 360:.1f} deg")
    assert np.all((phases >= 0) & (phases < 1))
    assert gaps.max() <= 0.25
    assert np.allclose(np.sort(np.mod(2 * phases, 1)), np.arange(8) / 8)
    assert loop.start_phases(1) == [0.0]


# Search windows read from a cold start's record

CLOCK = 16e-9


def search_record(bands=(8, 12, 14, 13, 14, 13), opening_phase=100.0, spacing=133, late=0, tail=400e-9,
                  counts=lambda band: 202 + 4 * band):
    """Return a record whose fb_div2 gives counts(band) edges a window on each band.

    The band changes land 50 ps after clk_ctrl edges 133 cycles apart, and the late-th change one cycle
    later. fb_div2 stands at opening_phase degrees when the first window opens, two cycles after the start.
    """
    ref_edges = 2.05e-9 + 8e-9 * np.arange(2000)
    decisions = ref_edges[160] + spacing * CLOCK * np.arange(len(bands))
    if late:
        decisions[late:] += CLOCK
    sim_time = np.arange(0.0, decisions[-1] + tail, 0.1e-9)
    codes = np.zeros(sim_time.size)
    for decision, band in zip(decisions, bands):
        codes[sim_time >= decision + 50e-12] = band

    # Integrate the divided phase band by band from the first window's opening
    rates = counts(codes) / (128 * CLOCK)
    steps = np.diff(sim_time) * rates[:-1]
    divided = np.concatenate(([0.0], np.cumsum(steps)))
    opening = decisions[0] + 2 * CLOCK
    divided += 10 + opening_phase / 180 - np.interp(opening, sim_time, divided)
    return sim_time, divided, codes, ref_edges[ref_edges < sim_time[-1]]


def test_search_reading_of_a_known_search():
    reading = loop.search_reading(*search_record())
    print(reading)
    assert reading.phase == pytest.approx(100.0, abs=0.5)
    assert reading.counts == (234, 250, 258, 254, 258)
    assert reading.bands == (8, 12, 14, 13, 14)
    assert reading.opening == pytest.approx(2.05e-9 + 8e-9 * 160 + 2 * CLOCK)

    # The phase wraps over a whole fb_div2 period, not over half of it
    assert loop.search_reading(*search_record(opening_phase=300.0)).phase == pytest.approx(300.0, abs=0.5)

    # A last window that keeps its band still ends on schedule
    kept = loop.search_reading(*search_record(bands=(8, 12, 14, 13, 14), tail=2.6e-6, counts=lambda band: 200 + 4 * band))
    assert kept.counts == (232, 248, 256, 252, 256)


def test_search_reading_counts_an_edge_seen_with_the_clock_edge():
    # The reference crosses mid-rail 50 ps before the record's next time point
    sim_time, divided, codes, ref_edges = search_record(counts=lambda band: 202 + 4 * band + 0.5 * (band == 8))
    close = ref_edges[160] + 130 * CLOCK
    for delay, expected in ((20e-12, 235), (70e-12, 234)):
        moment = np.interp(close + delay, sim_time, divided)
        shifted = divided + np.ceil(moment) - moment
        assert loop.search_reading(sim_time, shifted, codes, ref_edges).counts[0] == expected


def test_search_reading_refuses_garbled_or_missing_records():
    sim_time, divided, codes, ref_edges = search_record()

    # A logic choice that the counts do not give
    for bands in ((8, 4, 6, 7, 8, 7), (8, 12, 14, 15, 14, 15), (8, 12, 14, 13, 14, 14)):
        with pytest.raises(measure.MeasureError):
            loop.search_reading(*search_record(bands=bands))

    # Windows off their schedule, a change off a clk_ctrl edge, and a record cut short
    with pytest.raises(measure.MeasureError):
        loop.search_reading(*search_record(late=3))
    with pytest.raises(measure.MeasureError):
        loop.search_reading(sim_time, divided, codes, ref_edges[1:])
    with pytest.raises(measure.MeasureError):
        loop.search_reading(*search_record(tail=5e-9))

    # No search, a missing or garbled trace
    with pytest.raises(measure.MeasureError):
        loop.search_reading(sim_time, divided, np.zeros(sim_time.size), ref_edges)
    with pytest.raises(measure.MeasureError):
        loop.search_reading(sim_time, divided, codes, None)
    with pytest.raises(measure.MeasureError):
        loop.search_reading(sim_time, divided, codes[:-5], ref_edges)
    with pytest.raises(measure.MeasureError):
        loop.search_reading(sim_time, np.where(sim_time > 3e-6, np.nan, divided), codes, ref_edges)
    with pytest.raises(measure.MeasureError):
        loop.search_reading(sim_time, divided, codes + 0.5, ref_edges)


# Lock points of the model bench

def model_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_map_runs_check_the_swing_before_the_oscillator_bench_does():
    bench = model_bench()
    assert 2 * osc.SETTLE_SPAN <= bench.START_WINDOW < osc.START_WINDOW


def test_band_gain_scales_the_reference_slopes():
    bench = model_bench()
    levels = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    curve = 3.1e9 + np.array([-60e6, -30e6, 0, 45e6, 90e6])
    shape = (levels, curve, 3.1e9)
    assert bench.band_gain(3.1e9, shape, 0.45) == pytest.approx(100e6)
    assert bench.band_gain(3.1e9, shape, 1.35) == pytest.approx(150e6)
    assert bench.band_gain(3.1e9, shape, 0.9) == pytest.approx(125e6)
    assert bench.band_gain(3.41e9, shape, 1.35) == pytest.approx(150e6 * 1.1 ** 3)
    assert bench.band_curve(3.41e9, shape, 1.5) == pytest.approx(3.41e9 + 90e6 * 1.1 ** 3)


def test_lock_points_take_every_band_of_each_target():
    bench = model_bench()
    levels = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    shape = (levels, 3.1e9 + 150e6 * (levels - 0.9), 3.1e9)
    map_mid = 2.75e9 + 40e6 * np.arange(16)
    points = bench.lock_points(map_mid, shape, 0.3, 1.5)
    bands = [(n, band) for n, band, _, _ in points]
    print("lock points " + ", ".join(f"N {n} band {band} at {v:.3f} V" for n, band, v, _ in points))
    assert bands == [(24, 5), (24, 6), (24, 7), (24, 8), (25, 8), (25, 9), (25, 10), (25, 11)]
    for n, band, vctrl, gain in points:
        target = bench.TARGETS[n]
        assert bench.band_curve(map_mid[band], shape, vctrl) == pytest.approx(target, rel=1e-9)
        assert gain == pytest.approx(bench.band_gain(map_mid[band], shape, vctrl))
    for n in bench.TARGETS:
        voltages = [vctrl for entry_n, _, vctrl, _ in points if entry_n == n]
        assert np.all(np.diff(voltages) < 0)
    with pytest.raises(measure.MeasureError):
        bench.lock_points(map_mid - 1e9, shape, 0.3, 1.5)


def test_every_band_sees_the_gain_at_its_own_lock_voltage():
    # Gain peaks at mid-rail, so a middle band must show more gain than either end band
    bench = model_bench()
    levels = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    curve = 3.1e9 + np.array([-75e6, -45e6, 0, 45e6, 75e6])
    shape = (levels, curve, 3.1e9)
    map_mid = 2.9e9 + 30e6 * np.arange(16)
    points = [entry for entry in bench.lock_points(map_mid, shape, 0.3, 1.5) if entry[0] == 25]
    gains = [gain for _, _, _, gain in points]
    print("N = 25 gains (MHz/V): " + ", ".join(f"band {band} {gain / 1e6:.1f}" for _, band, _, gain in points))
    assert len(points) >= 3
    assert max(gains[1:-1]) > max(gains[0], gains[-1]) * 1.2


def test_worst_dynamics_picks_each_worst_in_either_order():
    bench = model_bench()
    low = dict(n=24, band=5, setting=0, gain=120e6, bandwidth=1.1e6, margin=66.0)
    high = dict(n=25, band=12, setting=3, gain=330e6, bandwidth=2.8e6, margin=57.5)
    middle = dict(n=25, band=9, setting=1, gain=250e6, bandwidth=2.0e6, margin=61.0)
    for order in ([low, middle, high], [high, middle, low]):
        worst = bench.worst_dynamics(order)
        assert worst["lowest_bandwidth"] is low
        assert worst["highest_bandwidth"] is high
        assert worst["lowest_margin"] is high
    with pytest.raises(measure.MeasureError):
        bench.worst_dynamics([])
    with pytest.raises(measure.MeasureError):
        bench.worst_dynamics([low, dict(middle, margin=float("nan"))])


def cold_start_vmins(bench, monkeypatch, window_bottom, window_top):
    """Run the bench's cold starts on a stub that writes each deck, and return every vmin it was given."""
    seen = []

    def stub(params, folder):
        values = loop.cold_settings(params)
        deck = loop.cold_deck(values, Path("cosim.so"))
        assert f"vmin={window_bottom:.6f}" in deck
        seen.append(values["vmin"])
        search = SimpleNamespace(counts=(256,) * 5, bands=(8, 12, 14, 13, 14), phase=0.0, opening=0.0)
        return SimpleNamespace(lock=None, started=0.0, search=search)

    monkeypatch.setattr(bench.model_loop, "run_cold_start", stub)
    corner = dict(name="tt", vdd=1.8)
    control = dict(cap=1.2e-12, tau=8e-9, leak=0.0)
    elements = dict(r1=6.3e3, c1=74e-12, c2=0.25e-12, r3=1.0e3, c3=0.25e-12)
    bench.cold_starts(Path("unused"), corner, 2.75e9 + 40e6 * np.arange(16), 3.1e9, (150e6,), 0.9,
                      window_bottom, window_top, (200e-6, 200e-6), elements, control)
    return seen


@pytest.mark.parametrize("lowest, expected", [(0.3235, 0.3235), (0.87, None)])
def test_lowest_lock_point_is_kept_apart_from_the_window_bottom(monkeypatch, capsys, lowest, expected):
    bench = model_bench()
    window_bottom, window_top = bench.pump_window(1.8)
    assert (window_bottom, window_top) == pytest.approx((0.3, 1.5))
    points = [(24, 11, lowest, 280e6), (25, 10, 0.937, 250e6), (25, 8, 1.4, 140e6)]
    assert bench.second_control_level(points, 0.937) == expected
    vmins = cold_start_vmins(bench, monkeypatch, window_bottom, window_top)
    print(f"lowest lock point {lowest} V: second control reading {expected}, cold start vmin {vmins}")
    assert vmins == [pytest.approx(0.3)] * len(bench.TARGETS)


def test_fit_shape_is_exact_on_a_cubic_and_refuses_a_falling_curve():
    bench = model_bench()
    levels = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    dv = levels - 0.9
    curve = 3.1e9 + 150e6 * dv - 40e6 * dv ** 2 + 10e6 * dv ** 3
    middle, tuning = bench.fit_shape(levels, curve, 0.9)
    assert middle == pytest.approx(3.1e9)
    assert np.allclose(tuning, (150e6, -40e6, 10e6), rtol=1e-6)
    with pytest.raises(measure.MeasureError):
        bench.fit_shape(levels, curve[::-1], 0.9)


def test_pump_schedule_waits_for_the_servo_after_each_change():
    bench = model_bench()
    schedule, stop = bench.pump_schedule()
    print("pump schedule (ns): " + ", ".join(f"{s} {c * 1e9:.0f}/{u * 1e9:.0f}/{d * 1e9:.0f}"
                                           for s, c, u, d in schedule))
    assert [entry[0] for entry in schedule] == list(bench.SETTINGS)
    assert schedule[0][2] == pytest.approx(bench.PUMP_FIRST_SETTLE)
    for (_, _, _, dn), (_, change, up, next_dn) in zip(schedule, schedule[1:]):
        assert change > dn + bench.PUMP_PULSE
        assert up - change == pytest.approx(bench.PUMP_SETTLE)
        assert next_dn - up == pytest.approx(bench.PUMP_GAP)
    assert stop > schedule[-1][3] + bench.PUMP_PULSE


def test_select_pins_follow_the_setting_bits():
    bench = model_bench()
    schedule, _ = bench.pump_schedule()
    for pin, bit in (("sel0", 0), ("sel1", 1)):
        text = bench.select_source(pin, bit, schedule, 1.8)
        assert f"rset_{pin} set_{pin} {pin} 1k" in text
        values = [float(v) for v in text.split("pwl(")[1].split(")")[0].split()]
        times, levels = np.array(values[0::2]), np.array(values[1::2])
        assert np.all(np.diff(times) >= 0)
        for select, change, up, dn in schedule:
            expected = 1.8 * ((select >> bit) & 1)
            assert np.interp(up, times, levels) == pytest.approx(expected)
            assert np.interp(dn, times, levels) == pytest.approx(expected)
        rising = np.nonzero(np.diff(levels) != 0)[0]
        assert np.all(np.diff(times)[rising] == pytest.approx(bench.PUMP_EDGE))


def test_fine_windows_cover_every_charge_measurement():
    bench = model_bench()
    schedule, stop = bench.pump_schedule()
    text = bench.window_source(bench.fine_windows(schedule))
    values = [float(v) for v in text.split("pwl(")[1].split(")")[0].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    fine = lambda moment: np.interp(moment, times, levels) > 0.5  # noqa: E731
    idle = bench.PUMP_IDLE
    assert idle[0] - idle[1] == pytest.approx(10e-9)
    for _, change, up, dn in schedule:
        for start, end in ((up - idle[0], up - idle[1]), (up - 1e-9, up + 9e-9), (dn - 1e-9, dn + 9e-9)):
            assert all(fine(moment) for moment in np.linspace(start, end, 41))
        assert not fine((change + up - bench.PUMP_FINE_BEFORE) / 2)
        assert not fine((up + dn) / 2)
    assert not fine(stop)
    assert bench.PUMP_FINE_STEP < bench.PUMP_COARSE_STEP


def test_control_input_between_readings():
    bench = model_bench()
    readings = [dict(vctrl=0.3, cap=1.4e-12, tau=12e-9, leak=0.0), dict(vctrl=0.9, cap=1.1e-12, tau=8e-9, leak=1e-8)]
    middle = bench.control_at(readings, 0.6)
    assert middle["cap"] == pytest.approx(1.25e-12)
    assert middle["tau"] == pytest.approx(10e-9)
    assert bench.control_at(readings, 0.1)["tau"] == pytest.approx(12e-9)
    assert bench.control_at(readings, 1.4)["tau"] == pytest.approx(8e-9)
    assert bench.control_at(readings[:1], 1.0)["cap"] == pytest.approx(1.4e-12)
    with pytest.raises(measure.MeasureError):
        bench.control_at(readings[::-1], 0.6)


# Records of the cold starts

RAW_DECK = """* raw record test
v1 a 0 pulse(0 1 1n 1n 1n 3n 10n)
r1 a b 1k
c1 b 0 1p
.tran 0.1n 20n
.control
set filetype=binary
set numdgt=15
save v(a) v(b)
run
write rc.raw v(a) v(b)
wrdata rc.txt v(a) v(b)
.endc
.end
"""


def test_raw_record_matches_the_text_record(tmp_path):
    (tmp_path / "rc.sp").write_text(RAW_DECK)
    melbench.run(RAW_DECK, tmp_path, "rc")
    rows = loop.read_raw(tmp_path / "rc.raw", ["v(a)", "v(b)"])
    text = np.loadtxt(tmp_path / "rc.txt")
    print(f"{rows.shape[0]} points, v(b) at 20 ns {rows[-1, 2]:.6f} V")
    assert rows.shape == (text.shape[0], 3)
    assert np.allclose(rows[:, 0], text[:, 0], rtol=1e-12, atol=1e-22)
    assert np.allclose(rows[:, 1:], text[:, [1, 3]], rtol=1e-12, atol=1e-15)

    # The pulse is high from 2 to 5 ns, so v(b) peaks after 5 ns near 1 - exp(-3)
    assert rows[np.searchsorted(rows[:, 0], 5e-9), 2] == pytest.approx(1 - np.exp(-3), abs=0.02)


def test_raw_record_refuses_missing_garbled_or_other_records(tmp_path):
    melbench.run(RAW_DECK, tmp_path, "rc")
    raw = (tmp_path / "rc.raw").read_bytes()
    with pytest.raises(melbench.BenchError):
        loop.read_raw(tmp_path / "none.raw", ["v(a)", "v(b)"])
    with pytest.raises(melbench.BenchError):
        loop.read_raw(tmp_path / "rc.raw", ["v(b)", "v(a)"])
    (tmp_path / "short.raw").write_bytes(raw[:-8])
    with pytest.raises(melbench.BenchError):
        loop.read_raw(tmp_path / "short.raw", ["v(a)", "v(b)"])
    (tmp_path / "text.raw").write_bytes(raw.replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(melbench.BenchError):
        loop.read_raw(tmp_path / "text.raw", ["v(a)", "v(b)"])
    (tmp_path / "count.raw").write_bytes(raw.replace(b"No. Variables: 3", b"No. Variables: x"))
    with pytest.raises(melbench.BenchError):
        loop.read_raw(tmp_path / "count.raw", ["v(a)", "v(b)"])


def test_cold_deck_records_only_what_the_bench_reads():
    deck = loop.cold_deck(loop.cold_settings(dict(hold_after_lock=3e-6)), Path("cosim.so"))
    names = loop.recorded_vectors()
    assert len(names) == len(loop.RECORDED) and names[0] == "v(ref)" and names[3] == "v(lock_a)"
    assert "save " + " ".join(names + ["v(held)"]) + "\n" in deck
    assert "write cold.raw " + " ".join(names) + "\n" in deck
    assert deck.index("save ") < deck.index("\nrun\n")

    # The drift run holds no lock timer, so it saves the recorded nodes alone
    plain = loop.cold_deck(loop.cold_settings(), Path("cosim.so"))
    assert "save " + " ".join(names) + "\n" in plain and "v(held)" not in plain


# Map session of the model bench

def test_reading_of_a_known_carrier_and_a_drifting_one():
    bench = model_bench()
    time = np.arange(0, 20e-9, osc.STEP)
    steady = 0.8 * np.sin(2 * np.pi * 3.1e9 * time)
    frequency, swing, drift = bench.reading(time, steady, 18e-9)
    print(f"steady: {frequency / 1e9:.6f} GHz, swing {swing:.3f} V, halves {drift:.0f} Hz apart")
    assert frequency == pytest.approx(3.1e9, rel=1e-5)
    assert swing == pytest.approx(0.8, rel=1e-3)
    assert abs(drift) < 0.05e6

    # A carrier still moving by 8 MHz over the window must be refused in either direction
    for sign in (1, -1):
        rate = 3.1e9 + sign * 8e6 * (time - 14e-9) / 4e-9
        moving = 0.8 * np.sin(2 * np.pi * np.cumsum(rate) * osc.STEP)
        with pytest.raises(measure.MeasureError, match="not settled"):
            bench.reading(time, moving, 18e-9)

    # A swing that still grows, a record that ends early and no oscillation must fail
    growing = steady * (1 + 0.1 * (time - 14e-9) / 4e-9)
    with pytest.raises(measure.MeasureError, match="not settled"):
        bench.reading(time, growing, 18e-9)
    with pytest.raises(measure.MeasureError):
        bench.reading(time, steady, 25e-9)
    with pytest.raises(measure.MeasureError):
        bench.reading(time, 0.01 * steady, 18e-9)
    with pytest.raises(measure.MeasureError):
        bench.reading(time[::-1], steady, 18e-9)


def test_settle_after_follows_the_oscillator_bench_in_both_directions():
    bench = model_bench()
    for first, second in (((12, 0.9), (14, 0.9)), ((14, 0.9), (12, 0.9)), ((5, 0.9), (6, 0.9))):
        assert bench.settle_after(first, second) == osc.BAND_SETTLE
    for first, second in (((7, 0.9), (10, 0.9)), ((10, 0.9), (7, 0.9)), ((7, 0.9), (8, 0.9))):
        assert bench.settle_after(first, second) == osc.MANY_BITS_SETTLE
    for first, second in (((10, 0.9), (10, 1.2)), ((10, 1.2), (7, 0.9))):
        assert bench.settle_after(first, second) == osc.LEVEL_SETTLE
    for first, second in (((15, 0.9), (7, 0.3)), ((7, 0.3), (15, 0.9))):
        assert bench.settle_after(first, second) == osc.LARGE_SETTLE


def test_sweep_waits_for_each_change_from_the_point_before():
    bench = model_bench()

    class Recorder:
        def __init__(self):
            self.stops, self.commands = [], []

        def run_until(self, at, first=False):
            self.stops.append(at)

        def send(self, *commands):
            self.commands += commands

    session = bench.MapSession.__new__(bench.MapSession)
    session.session, session.vdd, session.point, session.now = Recorder(), 1.8, (7, 0.9), 100e-9
    points = [(8, 0.9), (9, 0.9), (9, 1.5), (9, 1.2)]
    stops = session.sweep(points)
    expected, now, previous = [], 100e-9, (7, 0.9)
    for point in points:
        now += bench.CHANGE_DELAY + bench.settle_after(previous, point) + osc.MEASURE
        expected.append(now)
        previous = point
    print("stops (ns): " + ", ".join(f"{stop * 1e9:.3f}" for _, stop in stops))
    assert [stop for _, stop in stops] == pytest.approx(expected)
    assert stops[0][1] - 100e-9 == pytest.approx(bench.CHANGE_DELAY + osc.MANY_BITS_SETTLE + osc.MEASURE)
    assert session.session.stops[1::2] == pytest.approx(expected)
    assert session.session.stops[0::2] == pytest.approx([stop - osc.MEASURE - osc.FINE_LEAD for stop in expected])
    assert sum("alter @vc[pulse]" in command for command in session.session.commands) == 2
    assert session.session.commands.count("alter vfine dc = 1") == len(points)


def test_refused_reading_is_swept_again_with_a_longer_wait():
    bench = model_bench()
    time = np.arange(0, 60e-9, osc.STEP)
    steady = 0.8 * np.sin(2 * np.pi * 3.1e9 * time)
    growing = steady * np.where(time < 20e-9, 1 + 0.1 * (time - 14e-9) / 4e-9, 1.0)

    class Replay:
        """Stands in for the session: the first point's swing still grows at 18 ns and has settled by 40 ns."""

        def __init__(self, stops):
            self.swept, self.stops = [], list(stops)

        def sweep(self, points, extra=0.0):
            self.swept.append((list(points), extra))
            return [(point, self.stops.pop(0)) for point in points]

    for later, rereads in ((40e-9, 1), (None, bench.REREADS)):
        session = bench.MapSession.__new__(bench.MapSession)
        session.worst_drift = 0.0
        replay = Replay([later] * bench.REREADS if later else [18e-9] * bench.REREADS)
        session.sweep = replay.sweep
        session.table = lambda: (time, growing)
        stops = [((3, 0.9), 18e-9), ((4, 0.9), 58e-9)]
        if later is None:
            with pytest.raises(measure.MeasureError, match="not settled"):
                session.readings(stops)
        else:
            values = session.readings(stops)
            print(f"read again: {values[(3, 0.9)] / 1e9:.6f} GHz after {replay.swept}")
            assert values[(3, 0.9)] == pytest.approx(3.1e9, rel=1e-5)
            assert set(values) == {(3, 0.9), (4, 0.9)}
        assert len(replay.swept) == rereads
        assert [points for points, _ in replay.swept] == [[(3, 0.9)]] * rereads
        assert [extra for _, extra in replay.swept] == pytest.approx([bench.REREAD_WAIT * (n + 1) for n in range(rereads)])
