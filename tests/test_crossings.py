"""Corner crossings: model headers and the corner the benches see."""
import sys
import time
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


OSC_RECORD = """$ benches/osc.py   (crossing ss_cold_lv: ss, 1.71 V, -40 C, res high, cap high, coil 1.03)
cells: bias 12-21 23:59, vco_bank 12-22 01:46, vco_core 12-20 05:03
band 15: 3.0570 3.2387 3.3789 GHz
fmin_ghz = 2.4750
fmax_ghz = 3.3789
band_overlap = 0.744
fine_steps = 4.49
top_swing_v = 0.601
top_common_v = 1.052
osc at ss_cold_lv: exit 0, 323 CPU s, 5.4 min wall, load 4.00, 3.90, 3.50, run folder build/runs/crossings/osc-ss_cold_lv
"""

DIVIDER_RECORD = """$ benches/divider.py   (crossing ss_cold_lv)
MELCLK_OSC_TOP_GHZ=3.3789 (range_high from runs/crossings-osc-ss_cold_lv.txt)
oscillator top 3.3789 GHz at ss_cold_lv from MELCLK_OSC_TOP_GHZ; first-cell sweep 3.21 to 5.0684 GHz
n24 = 24.0002
fmax_n24_ghz = 3.6
fail_n24_ghz = 3.7
fmax_n25_ghz = 3.5
fmax_first_ghz = 3.5
top_ghz = 3.3789
FAIL: 5% rule at ss_cold_lv, target 3.5478 GHz (1.05 x top 3.3789 GHz), highest pass by 24 3.6 GHz, by 25 3.5 GHz
divider at ss_cold_lv: exit 1, 351 CPU s, run folder build/runs/crossings/divider-ss_cold_lv
"""

MODEL_RECORD = """$ benches/model.py   (crossing ss_cold_lv)
bandwidth_mhz = 2.4983
phase_margin_deg = 62.49
bandwidth_mhz = 0.9810
phase_margin_deg = 65.60
bandwidth_mhz = 3.4240
phase_margin_deg = 54.70
model at ss_cold_lv: exit 0, 381 CPU s, run folder build/runs/crossings/model-ss_cold_lv
"""


def write_records(folder, **texts):
    for block, text in texts.items():
        (folder / f"crossings-{block}-ss_cold_lv.txt").write_text(text)


def test_range_ends_are_the_eight_combinations():
    assert len(crossings.RANGE_ENDS) == 8
    assert {(v["process"], v["temp"], v["vdd"]) for v in crossings.RANGE_ENDS.values()} == {
        (p, t, v) for p in ("ss", "ff") for t in (-40, 125) for v in (1.71, 1.89)}
    assert crossings.RANGE_ENDS["ff_hot_hv"]["res"] == "low"
    assert crossings.RANGE_ENDS["ss_cold_lv"]["coil_scale"] == 1.03


def test_osc_top_reads_the_printed_figure_and_the_row():
    assert crossings.osc_top(OSC_RECORD, "ss_cold_lv") == pytest.approx(3.3789)
    row = "row range_high, met on the schematic: 3.3791 GHz (at least 3.125) at ss_cold_lv\n"
    assert crossings.osc_top("fmax_ghz = 3.3789\n" + row, "ss_cold_lv") == pytest.approx(3.3791)
    assert crossings.osc_top(row, "ss_cold_lv") == pytest.approx(3.3791)


@pytest.mark.parametrize("text", [
    "fmin_ghz = 2.4750\n",
    "fmax_ghz = 3.3x89\n",
    "fmax_ghz = 3.3789\nfmax_ghz = 3.5\n",
    "fmax_ghz = 3378.9\n",
    "row range_high, met on the schematic: 3.3789 GHz (at least 3.125) at ff_cold_lv\n",
    "row range_high, met on the schematic: three GHz at ss_cold_lv\n",
    "fmax_ghz = 3.3789\nrow range_high, met on the schematic: 3.5 GHz (at least 3.125) at ss_cold_lv\n",
])
def test_osc_top_fails_on_a_missing_or_garbled_record(text):
    with pytest.raises(crossings.RecordError):
        crossings.osc_top(text, "ss_cold_lv")


def test_read_osc_top_needs_a_clean_run(tmp_path):
    with pytest.raises(crossings.RecordError):
        crossings.read_osc_top(tmp_path, "ss_cold_lv")
    write_records(tmp_path, osc=OSC_RECORD.replace("exit 0", "exit 1"))
    with pytest.raises(crossings.RecordError):
        crossings.read_osc_top(tmp_path, "ss_cold_lv")
    write_records(tmp_path, osc=OSC_RECORD)
    assert crossings.read_osc_top(tmp_path, "ss_cold_lv") == pytest.approx(3.3789)


def test_divider_is_held_against_five_percent_over_the_top(tmp_path):
    write_records(tmp_path, divider=DIVIDER_RECORD)
    line = crossings.divider_summary(tmp_path, "ss_cold_lv")
    assert "3.5478 GHz" in line
    assert "fmax_n24_ghz 3.6 GHz pass (+1.5%)" in line
    assert "fmax_n25_ghz 3.5 GHz miss (-1.3%)" in line
    write_records(tmp_path, divider=DIVIDER_RECORD.replace("fmax_n25_ghz = 3.5\n", ""))
    assert "fmax_n25_ghz missing" in crossings.divider_summary(tmp_path, "ss_cold_lv")


def test_model_takes_the_lowest_and_highest_in_any_order(tmp_path):
    write_records(tmp_path, model=MODEL_RECORD)
    line = crossings.model_summary(tmp_path, "ss_cold_lv")
    assert "over 3 lock points" in line
    assert "lowest 0.981 MHz miss" in line
    assert "highest 3.424 MHz miss" in line
    assert "phase margin lowest 54.7 deg miss" in line
    body = MODEL_RECORD.splitlines()
    write_records(tmp_path, model="\n".join(body[:1] + body[5:7] + body[3:5] + body[1:3] + body[7:]) + "\n")
    assert crossings.model_summary(tmp_path, "ss_cold_lv") == line
    passing = MODEL_RECORD.replace("0.9810", "1.2").replace("3.4240", "2.9").replace("54.70", "58.0")
    write_records(tmp_path, model=passing)
    assert crossings.model_summary(tmp_path, "ss_cold_lv").count("pass") == 3


def test_model_record_that_is_garbled_or_stopped_is_no_pass(tmp_path):
    write_records(tmp_path, model=MODEL_RECORD.replace("2.4983", "2.49.83x"))
    with pytest.raises(crossings.RecordError):
        crossings.model_summary(tmp_path, "ss_cold_lv")
    write_records(tmp_path, model=MODEL_RECORD.replace("exit 0", "exit 1"))
    assert crossings.model_summary(tmp_path, "ss_cold_lv") == "model run stopped (exit 1)"
    write_records(tmp_path, model=MODEL_RECORD.rsplit("model at", 1)[0])
    assert crossings.model_summary(tmp_path, "ss_cold_lv") == "model run did not finish"


def test_summary_says_not_run_and_never_pass_without_records(tmp_path):
    text = crossings.summary_text(tmp_path)
    assert text.startswith("Generated by benches/crossings.py")
    assert "pass" not in text
    assert text.count("osc not run") == 8
    write_records(tmp_path, osc=OSC_RECORD, divider=DIVIDER_RECORD)
    text = crossings.summary_text(tmp_path, names=["ss_cold_lv"])
    assert "range_high 3.3789 GHz, range_low 2.4750 GHz, band overlap 0.744, fine range 4.49 steps" in text
    assert "model not run" in text
    assert "cells: osc 12-22 01:46, divider no cells line" in text
    write_records(tmp_path, osc=OSC_RECORD.replace("fmax_ghz = 3.3789", "fmax_ghz = x"))
    assert "record not readable" in crossings.summary_text(tmp_path, names=["ss_cold_lv"])


def test_default_set_runs_osc_before_the_divider_it_feeds(tmp_path):
    blocks, names = crossings.SETS["ranges"]
    assert set(blocks) == {"osc", "divider", "model"} and set(names) == set(crossings.RANGE_ENDS)
    assert set(crossings.SETS["passives"][1]) == {"ss_rc_low", "ff_rc_high"}
    runs = crossings.plan(blocks, names, tmp_path)
    assert len(runs) == 24
    assert [run.block for run in runs[:8]] == ["osc"] * 8
    for run in runs:
        if run.block == "divider":
            assert run.after.block == "osc" and run.after.name == run.name
        else:
            assert run.after is None
    alone = crossings.plan(["divider"], ["ss_hot_lv"], tmp_path)
    assert alone[0].after is None


class FakeRun(crossings.Run):
    active = 0
    most = 0

    def execute(self):
        FakeRun.active += 1
        FakeRun.most = max(FakeRun.most, FakeRun.active)
        time.sleep(0.02)
        FakeRun.active -= 1
        self.status = 1 if (self.block, self.name) == ("osc", "ff_cold_lv") else 0
        return self.status


def test_runner_keeps_the_job_count_and_skips_a_divider_without_its_osc(tmp_path, capsys):
    runs = crossings.plan(["osc", "divider"], list(crossings.RANGE_ENDS), tmp_path)
    for run in runs:
        run.__class__ = FakeRun
    failed = crossings.execute_all(runs, 3)
    assert FakeRun.most == 3
    assert sorted(run.label() for run in failed) == ["divider at ff_cold_lv", "osc at ff_cold_lv"]
    assert "not run" in (tmp_path / "crossings-divider-ff_cold_lv.txt").read_text()
    output = capsys.readouterr().out
    assert output.count("start ") == 15 and output.count("end ") == 15
    assert "skip divider at ff_cold_lv" in output


def test_divider_run_gets_the_oscillator_top(tmp_path, monkeypatch):
    script = tmp_path / "show.py"
    script.write_text("import os\nprint('top =', os.environ['MELCLK_OSC_TOP_GHZ'])\n"
                      "print('drive =', os.environ['MELCLK_TANK_SWING_V'], os.environ['MELCLK_TANK_LEVEL_V'])\n")
    monkeypatch.setitem(crossings.BLOCKS, "divider", [str(script)])
    monkeypatch.setattr(crossings, "cell_dates", lambda: "cells: none")
    monkeypatch.setattr(melbench, "ROOT", tmp_path)
    run = crossings.Run("divider", "ss_cold_lv", tmp_path)
    assert run.execute() == 2
    assert "not run: no osc record" in (tmp_path / "crossings-divider-ss_cold_lv.txt").read_text()

    write_records(tmp_path, osc=OSC_RECORD)
    run = crossings.Run("divider", "ss_cold_lv", tmp_path)
    assert run.execute() == 0
    text = (tmp_path / "crossings-divider-ss_cold_lv.txt").read_text()
    assert "MELCLK_OSC_TOP_GHZ=3.3789" in text
    assert "top = 3.3789" in text
    assert "MELCLK_TANK_SWING_V=0.601 MELCLK_TANK_LEVEL_V=1.052 (top_swing_v and top_common_v" in text
    assert "drive = 0.601 1.052" in text
    assert crossings.run_status(text)[0] == 0

    print("an osc record that prints no drive refuses the divider run")
    write_records(tmp_path, osc=OSC_RECORD.replace("top_common_v = 1.052\n", ""))
    run = crossings.Run("divider", "ss_cold_lv", tmp_path)
    assert run.execute() == 2
    text = (tmp_path / "crossings-divider-ss_cold_lv.txt").read_text()
    assert "not run: crossings-osc-ss_cold_lv.txt: 0 'top_common_v = ' lines" in text
    assert "divider not run: crossings-osc-ss_cold_lv.txt" in crossings.divider_summary(tmp_path, "ss_cold_lv")


def test_cells_stamp_is_the_newest_netlist():
    assert crossings.cells_stamp(OSC_RECORD) == "12-22 01:46"
    assert crossings.cells_stamp("cells: bias 12-22 01:46, pfd 12-21 09:39\n") == "12-22 01:46"
    assert crossings.cells_stamp(MODEL_RECORD) is None


CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_a_divider_that_fails_at_its_first_point_is_a_miss_with_its_figure(tmp_path):
    print("divide by 25 failing at 3.1935 GHz, the sweep start, reads as a miss 9.5% below the target")
    write_records(tmp_path, divider=case("crossings-divider-first-point-miss.txt"))
    line = crossings.divider_summary(tmp_path, "ss_cold_lv")
    assert line.startswith("divider against 3.5297 GHz (1.05 x the top it swept, 3.3616 GHz; "
                           "drive swing 0.586 V at 1.067 V common mode)")
    assert "fmax_n24_ghz 3.866 GHz pass (+9.5%)" in line
    assert "fmax_n25_ghz none, fails at the sweep start 3.1935 GHz, miss (below -9.5%)" in line
    assert "missing" not in line and "damaged" not in line
    print("a record from before fmax_nN_below_ghz, which exited 0 on a miss, reads the same")
    old = case("crossings-divider-first-point-miss.txt").replace("fmax_n25_below_ghz = 3.1935\n", "")
    write_records(tmp_path, divider=old.replace("exit 1,", "exit 0,"))
    assert "fmax_n25_ghz none, fails at the sweep start 3.1935 GHz, miss" in crossings.divider_summary(
        tmp_path, "ss_cold_lv")


def test_the_runner_lists_the_miss_with_the_bench_verdict(tmp_path):
    path = tmp_path / "crossings-divider-ss_cold_lv.txt"
    path.write_text(case("crossings-divider-first-point-miss.txt"))
    assert crossings.failure_line(path).startswith(" (FAIL: 5% rule at ss_cold_lv, target 3.5297 GHz")
    assert crossings.failure_line(tmp_path / "none.txt") == ""


DAMAGED = [
    ("fmax_n24_ghz = 3.8658", "fmax_n24_ghz = 3.86x58"),
    ("FAIL: 5% rule", "PASS: 5% rule"),
    ("top_ghz = 3.3616", "top_ghz = 3.3789"),
    ("fmax_n25_below_ghz = 3.1935", "fmax_n25_below_ghz = 3.2607"),
    ("fmax_n25_below_ghz = 3.1935\nfail_n25_ghz = 3.1935\n", ""),
]


@pytest.mark.parametrize("old, new", DAMAGED)
def test_a_damaged_divider_record_is_no_miss_and_no_pass(tmp_path, old, new):
    text = case("crossings-divider-first-point-miss.txt")
    assert old in text
    write_records(tmp_path, divider=text.replace(old, new))
    assert crossings.divider_summary(tmp_path, "ss_cold_lv").startswith("divider record damaged: ")


def test_a_divider_record_with_no_top_or_no_verdict_is_damaged(tmp_path):
    text = case("crossings-divider-first-point-miss.txt")
    lines = [line for line in text.splitlines(keepends=True)
             if not line.startswith(("MELCLK_OSC_TOP_GHZ", "oscillator top", "top_ghz"))]
    write_records(tmp_path, divider="".join(lines))
    assert crossings.divider_summary(tmp_path, "ss_cold_lv") == "divider record damaged: no oscillator top stated"
    write_records(tmp_path, divider=text.replace("FAIL: 5% rule", "5% rule").replace("exit 1,", "exit 0,"))
    assert crossings.divider_summary(tmp_path, "ss_cold_lv") == "divider record damaged: no 5% rule verdict"
    stopped = text.split("drive_swing_v")[0] + "divider bench stopped: ngspice failed\n" + text.splitlines()[-1]
    write_records(tmp_path, divider=stopped)
    assert crossings.divider_summary(tmp_path, "ss_cold_lv") == \
        "divider run stopped (exit 1): divider bench stopped: ngspice failed"


def test_the_summary_holds_the_divider_against_the_top_it_swept(tmp_path):
    print("a divider that swept a top of 3.3616 GHz is held against 3.5297 GHz, whatever the osc record says now")
    write_records(tmp_path, osc=OSC_RECORD, divider=case("crossings-divider-first-point-miss.txt"))
    line = crossings.divider_summary(tmp_path, "ss_cold_lv", OSC_RECORD)
    assert line.startswith("divider against 3.5297 GHz")
    assert line.endswith("; the osc record gives range_high 3.3789 GHz")
    same = case("crossings-osc-ss_cold_lv.txt")
    assert "range_high" not in crossings.divider_summary(tmp_path, "ss_cold_lv", same)


def test_the_summary_says_when_osc_and_divider_were_made_on_different_cells(tmp_path):
    osc = case("crossings-osc-ss_cold_lv.txt")
    divider = case("crossings-divider-first-point-miss.txt")
    write_records(tmp_path, osc=osc, divider=divider)
    text = crossings.summary_text(tmp_path, names=["ss_cold_lv"])
    assert "different cells" not in text
    print("div23_tspc netlisted again after the osc run")
    write_records(tmp_path, divider=divider.replace("div23_tspc 12-22 06:17", "div23_tspc 12-22 07:40"))
    text = crossings.summary_text(tmp_path, names=["ss_cold_lv"])
    assert ("osc and divider records made on different cells: div23_tspc (newest osc 12-22 06:17, divider "
            "12-22 07:40)") in text
    write_records(tmp_path, divider=divider.replace("12-22 06:17", "12-22 07:40"))
    assert "different cells: every cell" in crossings.summary_text(tmp_path, names=["ss_cold_lv"])
    assert crossings.cells_note(osc, "no cells line\n") is None


def test_the_runner_and_the_bench_name_the_same_variables():
    import divider
    assert (crossings.TOP_VARIABLE, crossings.SWING_VARIABLE, crossings.LEVEL_VARIABLE) == \
        (divider.TOP_VARIABLE, divider.SWING_VARIABLE, divider.LEVEL_VARIABLE)
