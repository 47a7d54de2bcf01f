"""Corner crossings: model headers and the corner the benches see."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402
import melbench  # noqa: E402


def includes(text):
    return [line.split("/combined/")[1] for line in text.splitlines() if line.startswith(".include")]


def test_header_swaps_the_passives_against_the_process():
    parts = includes(crossings.header_text("ss_rc_low"))
    assert "continuous/parameters_fet_ss.spice" in parts
    assert "corners/ss.spice" in parts
    assert "continuous/parameters_res_low.spice" in parts
    assert "continuous/parameters_cap_low.spice" in parts
    assert "rescap/res_low__cap_low.spice" in parts
    assert not any("high" in part for part in parts)


def test_header_sets_supply_temperature_and_coil():
    text = crossings.header_text("ff_hot_lv")
    assert ".temp 125" in text.splitlines()
    assert ".param vdd=1.71" in text.splitlines()
    assert ".param coil_scale=0.97" in text.splitlines()
    assert "corners/ff.spice" in includes(text)
    cold = crossings.header_text("ss_cold_hv")
    assert ".temp -40" in cold.splitlines()
    assert ".param vdd=1.89" in cold.splitlines()


def test_header_has_no_mismatch():
    text = crossings.header_text("ff_rc_high")
    assert ".param MC_MM_SWITCH=0" in text.splitlines()
    assert "continuous/parameters_res_high.spice" in includes(text)


def test_header_refuses_an_unknown_crossing():
    with pytest.raises(melbench.BenchError):
        crossings.header_text("tt_hot")


def test_benches_see_the_crossing(monkeypatch, tmp_path):
    variables = crossings.environment("ss_cold_hv", tmp_path, tmp_path / "header.spice")
    for key in [key for key in list(variables) if key.startswith("SIGNOFF")]:
        monkeypatch.setenv(key, variables[key])
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    values = melbench.corner()
    assert values == dict(name="ss_cold_hv", process="ss", vdd=1.89, temp=-40.0, coil_scale=1.03)
    assert melbench.header(tmp_path) == tmp_path / "header.spice"
    assert melbench.work_dir("anything") == tmp_path


def test_detector_sweep_runs_only_at_the_supply_and_temperature_crossings():
    assert "pfd" in crossings.bench_arguments("pfdcp", "ss_cold_hv")
    assert "pfd" not in crossings.bench_arguments("pfdcp", "ff_rc_high")
    assert "cp" in crossings.bench_arguments("pfdcp", "ss_rc_low")
    assert crossings.bench_arguments("osc", "ss_rc_low") == ["benches/osc.py"]
    assert crossings.bench_arguments("model", "ff_rc_high") == ["benches/model.py"]
    with pytest.raises(melbench.BenchError):
        crossings.bench_arguments("pump", "ss_rc_low")
