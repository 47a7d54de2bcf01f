"""Datasheet generator: rows, loop figures and the inputs it refuses."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

SPECS = [
    dict(name="range_low", max=3.0, unit="GHz", specification=True),
    dict(name="bandwidth", min=1.0, max=3.0, unit="MHz", specification=True),
    dict(name="static_phase_error", max=30, unit="ps", specification=True),
    dict(name="power", max=30, unit="mW", corners=["tt"], reason="it is set at tt", specification=True),
    dict(name="logic_bench", max=0, corners=["tt"], reason="no analog corner", specification=True),
]

KNOWN = [
    "| range_low | at most 3 GHz | 2.6721 (0.3279) | 2.4979 (0.5021) | 2.8739 (0.1261) | met "
    "| extracted bank, schematic cells | `osc` | run of test |",
    "| bandwidth | at least 1 and at most 3 MHz | 1.2374 to 2.4128 (0.2374) | 1.1444 to 2.524 (0.1444) "
    "| **1.3159 to 3.157 (-0.157)** | **missed** | model, fitted to block runs on the extracted bank | `model` "
    "| run of test |",
    "| static_phase_error | at most 30 ps | 10.729 (19.27) | 18.637 (11.36) | **31.5 (-1.5)** | **missed** "
    "| extracted bank, schematic cells, with a Verilog-A oscillator of the measured gain behind the measured "
    "control input, refb and fb driven and loaded as in melclk_analog | `pfdcp` | run of test |",
    "| power | at most 30 mW | 17.313 (12.69) | not judged | not judged | met "
    "| extracted bank, schematic cells, ten-cycle run | `loop` | run of test |",
    "| logic_bench | at most 0 | 0.0 (0) | not judged | not judged | met "
    "| RTL in Verilator around the logic bench's model | `logic` | run of test |",
]


def table(path, specs=SPECS, pending=None):
    print(f"datasheet test: table from {path.name}")
    return datasheet.row_table(specs, datasheet.read_values(path), pending or {}, "run of test")


def test_known_values_give_the_known_table():
    lines, notes, missed = table(CASES / "datasheet-values.csv")
    assert lines[2:] == KNOWN
    assert missed == ["bandwidth", "static_phase_error"]
    assert notes == ["power is judged at tt only, because it is set at tt.",
                     "logic_bench is judged at tt only, because no analog corner."]


def test_worst_does_not_depend_on_the_order(tmp_path):
    text = (CASES / "datasheet-values.csv").read_text().splitlines()
    reordered = tmp_path / "values.csv"
    reordered.write_text("\n".join([text[0]] + text[:0:-1]) + "\n")
    assert table(reordered)[0][2:] == KNOWN


def test_a_missing_row_fails():
    specs = SPECS + [dict(name="ripple_jitter", max=5, unit="ps", specification=True)]
    with pytest.raises(datasheet.DatasheetError, match="ripple_jitter has no value"):
        table(CASES / "datasheet-values.csv", specs)


def test_a_pending_row_is_printed_as_open():
    specs = SPECS + [dict(name="logic_route", max=0, corners=["tt"], specification=True)]
    lines, _, _ = table(CASES / "datasheet-values.csv", specs, {"melclk:spec:logic_route": "not routed yet"})
    assert lines[-1].startswith("| logic_route | at most 0 | not measured |  |  | open: not routed yet |")


def test_a_missing_corner_fails():
    with pytest.raises(datasheet.DatasheetError, match="range_low has no value at ss"):
        table(CASES / "datasheet-values-no-corner.csv")


def test_a_garbled_line_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match=r"values-garbled.csv:8: cannot read"):
        datasheet.read_values(CASES / "datasheet-values-garbled.csv")
    for value in ("abc", "nan", ""):
        values = tmp_path / "values.csv"
        values.write_text(f"row,where,value,unit,netlist\nrange_low,tt,{value},GHz,schematic\n")
        with pytest.raises(datasheet.DatasheetError):
            datasheet.read_values(values)


def test_a_row_without_a_source_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nnew_row,tt,1.0,,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="no source"):
        table(values, [dict(name="new_row", max=2, specification=True)])


def test_closed_loop_recomputes_the_benchs_figures():
    results = datasheet.loop_dynamics(CASES / "datasheet-model.log")
    assert [entry["setting"] for entry in results] == [0, 1, 2, 3]
    first = results[0]
    print(f"datasheet test: {first['unity'] / 1e6:.3f} MHz unity gain, {first['corner'] / 1e6:.3f} MHz at -3 dB, "
          f"{first['peaking']:.2f} dB peaking")
    assert first["unity"] == pytest.approx(1.237e6, rel=0.01)
    assert 1.2 * first["unity"] < first["corner"] < 2 * first["unity"]
    assert 0.5 < first["peaking"] < 3
    assert all(later["unity"] > earlier["unity"] for earlier, later in zip(results, results[1:]))


def test_a_bandwidth_that_does_not_recompute_fails():
    with pytest.raises(datasheet.DatasheetError, match="setting 2 recomputes"):
        datasheet.loop_dynamics(CASES / "datasheet-model-off.log")


def test_flow_figures_come_from_the_flow_log(tmp_path):
    flow = datasheet.flow_figures(CASES / "flow-stand-in.log")
    assert (flow.area, flow.cell_area, flow.cells, flow.taps, flow.route) == (4321.0, 2345.6, 123, 45, 0)
    assert flow.slack["slow", "pclk", "setup"] == 0.08
    assert flow.slack["fast", "fb_div2_fall", "hold"] == 0.13
    assert flow.slack["fast", "pclk", "setup"] == 0.9
    lines = (CASES / "flow-stand-in.log").read_text().splitlines()
    cut = tmp_path / "command.log"
    cut.write_text("\n".join(line for line in lines if not line.startswith("slow_fb_div2_fall_hold")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="slow_fb_div2_fall_hold_ns"):
        datasheet.flow_figures(cut)
    cut.write_text("\n".join(line for line in lines if not line.startswith("cells")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="cells"):
        datasheet.flow_figures(cut)
    garbled = tmp_path / "garbled.log"
    garbled.write_text("\n".join(line.replace("0.0800", "0.08x") for line in lines) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.flow_figures(garbled)
    with pytest.raises(datasheet.DatasheetError, match="flow bench output is missing"):
        datasheet.flow_figures(tmp_path / "absent.log")


def test_a_run_without_values_fails(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert datasheet.main([str(tmp_path), "--commit", "0000000", "--output", str(tmp_path / "out.md")]) == 1
    assert "values.csv" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


def test_a_record_names_its_commit(tmp_path):
    record = tmp_path / "ci.txt"
    record.write_text("Clean-clone .ci/run of commit 08082c4 on the machine as it is\n")
    assert datasheet.read_record(record)[0] == "08082c4"
    record.write_text("a run\n")
    with pytest.raises(datasheet.DatasheetError, match="names no commit"):
        datasheet.read_record(record)


def test_faults_come_from_the_report(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"verdict": "PASS", "checks": {"faults": {"items": [{"name": "model_filter_r1_half", '
                      '"status": "pass", "text": "caught by spec:phase_margin_tt"}]}}}')
    caught = ("model_filter_r1_half", "pass", "caught by spec:phase_margin_tt")
    assert datasheet.read_faults(report) == ("PASS", [caught])
    report.write_text('{"verdict": "PASS", "checks": {}}')
    with pytest.raises(datasheet.DatasheetError, match="no verdict or faults check"):
        datasheet.read_faults(report)
    report.write_text('{"verdict": "PASS", "checks": {"faults": {"items": [{"name": "new_fault"}]}}}')
    with pytest.raises(datasheet.DatasheetError, match="no description"):
        datasheet.read_faults(report)


def test_write_pending_comes_from_the_logic_record(tmp_path):
    print("datasheet test: write_pending cases of tests/cases/datasheet-logic.txt")
    assert datasheet.write_pending_record(CASES / "datasheet-logic.txt") == (110.0, 120.0)
    assert round(datasheet.pending_bound(20.0)) == 478
    assert datasheet.pending_bound(400.0) == pytest.approx(145.5)
    lines = (CASES / "datasheet-logic.txt").read_text().splitlines()

    # Refuse a record that is cut, garbled, failed or slower than the bound
    edits = {
        "no_reference case": ([line for line in lines if "no_reference" not in line], "no no_reference case"),
        "write_pending cases": ([line for line in lines if "write_pending@" not in line], "no write_pending case"),
        "garbled line": ([line.replace("clears 110 ns", "clears soon") for line in lines], "cannot read"),
        "failed check": ([line.replace("0 failed of 10", "1 failed of 10") for line in lines], "no line '0 failed"),
        "slow clear": ([line.replace("clears 120 ns", "clears 250 ns") for line in lines], "beyond"),
        "other status": ([line.replace("STATUS 0x30", "STATUS 0x10") for line in lines], "not 0x30"),
    }
    for name, (edited, message) in edits.items():
        print(f"datasheet test: logic record with its {name}")
        record = tmp_path / "logic.txt"
        record.write_text("\n".join(edited) + "\n")
        with pytest.raises(datasheet.DatasheetError, match=message):
            datasheet.write_pending_record(record)
    with pytest.raises(datasheet.DatasheetError, match="logic bench record is missing"):
        datasheet.write_pending_record(tmp_path / "absent.txt")


def block_runs(tmp_path, benches):
    """Write each bench's case record at every corner into a runs folder, named as the records are."""
    runs = tmp_path / "runs"
    runs.mkdir(exist_ok=True)
    for bench in benches:
        first, *rest = (CASES / f"datasheet-{bench}.txt").read_text().splitlines()
        for corner in datasheet.CORNERS:
            (runs / f"{bench}-{corner}.txt").write_text("\n".join([first.replace("tt", corner)] + rest) + "\n")
    return runs


def test_block_figures_come_from_the_records(tmp_path):
    print("datasheet test: block figures of the case records")
    runs = block_runs(tmp_path, ["bias", "buffer", "lockwin", "pfdcp-block"])
    assert datasheet.bias_figures(runs) == {"tt": 0.1880, "ss": 0.1880, "ff": 0.1880}
    buffer = datasheet.buffer_figures(runs)["ss"]
    assert (buffer["rise"], buffer["fall"], buffer["duty"]) == (-59.8968, -23.2114, (0.4913, 0.5057))
    assert datasheet.lock_window_figures(runs)["ff"] == 0.55
    assert datasheet.pump_figures(runs)["tt"] == dict(match=1.701, shift=-0.0122, settle=200.6)
    assert datasheet.control_inputs(CASES / "datasheet-model.log") == [(11, 0.459, 1.193, 8.80),
                                                                        (11, 0.810, 1.125, 8.39)]
    (runs / "pushing-attempts.txt").write_text((CASES / "datasheet-pushing.txt").read_text())
    pushing = datasheet.pushing_figures(runs)
    assert pushing == {"tt": (11, -3.2, 23.0, -0.7, 19.1), "ss": (14, -11.5, 30.9, -25.2, -5.8),
                       "ff": (5, 3.6, 11.9, 3.7, 19.2)}


def test_a_missing_or_garbled_block_record_fails(tmp_path):
    runs = block_runs(tmp_path, ["bias", "buffer", "lockwin"])
    cases = [
        ("bias-ss.txt", None, datasheet.bias_figures, "bias bench record at ss is missing"),
        ("bias-ss.txt", ("icp_r1_v = 0.1880", "icp_r1_v = 0.18.80"), datasheet.bias_figures, "not a number"),
        ("bias-ss.txt", ("icp_r1_v", "icp_r2_v"), datasheet.bias_figures, "no line 'icp_r1_v"),
        ("bias-ss.txt", ("at ss", "at ff"), datasheet.bias_figures, "does not name ss"),
        ("buffer-ff.txt", ("large swing", "wide swing"), datasheet.buffer_figures, "no duty line"),
        ("lockwin-tt.txt", ("win_short_flag = 0", "win_short_flag = 1"), datasheet.lock_window_figures,
         "win_short_flag is 1"),
    ]
    for name, edit, reader, message in cases:
        print(f"datasheet test: {name} edited by {edit}")
        path = runs / name
        kept = path.read_text()
        if edit is None:
            path.unlink()
        else:
            path.write_text(kept.replace(*edit))
        with pytest.raises(datasheet.DatasheetError, match=message):
            reader(runs)
        path.write_text(kept)


def test_a_cut_pushing_or_control_record_fails(tmp_path):
    text = (CASES / "datasheet-pushing.txt").read_text()
    for edit, message in ((("U4 landed", "U4 dropped"), "landed"), (("U4 at ff", "U5 at ff"), "not at tt, ss and ff"),
                          (("    at ss, band 14", "    at sf, band 14"), "no 'at ss, band' row")):
        print(f"datasheet test: pushing record edited by {edit}")
        (tmp_path / "pushing-attempts.txt").write_text(text.replace(*edit))
        with pytest.raises(datasheet.DatasheetError, match=message):
            datasheet.pushing_figures(tmp_path)
    model = tmp_path / "model.log"
    model.write_text("".join(line + "\n" for line in (CASES / "datasheet-model.log").read_text().splitlines()
                             if "0.810 V" not in line))
    with pytest.raises(datasheet.DatasheetError, match="1 oscillator control input lines, not 2"):
        datasheet.control_inputs(model)


def power_runs(tmp_path, ends):
    """Write short power records of every block at its corners and ends into a runs folder."""
    runs = block_runs(tmp_path, ["bias", "buffer"])
    for corner in ("tt", "ss"):
        (runs / f"divider-{corner}.txt").write_text(f"$ MELCLK_CORNER={corner} python3 benches/divider.py\n"
                                                    "div_power_mw = 1.25\n")
    for block, name in (("osc", "power_mw"), ("bias", "power_mw"), ("buffer", "buf_power_mw"),
                        ("divider", "div_power_mw")):
        for end in datasheet.PASSIVE_CROSSINGS if block in ("bias", "buffer") else ends:
            (runs / f"crossings-{block}-{end}.txt").write_text(f"$ benches/{block}.py   (crossing {end})\n"
                                                               f"{name} = 2.5\n")
    return runs


def test_block_powers_come_from_the_records(tmp_path):
    ends = ["ss_cold_hv", "ff_rc_high"]
    runs = power_runs(tmp_path, ends)
    print("datasheet test: block powers of short records")
    powers = datasheet.block_powers(runs, ends)
    assert powers["bias"] == {"tt": 0.540, "ss": 0.540, "ff": 0.540} | dict.fromkeys(datasheet.PASSIVE_CROSSINGS, 2.5)
    assert powers["buffer"]["ff"] == pytest.approx(5.84784)
    assert powers["divider"] == {"tt": 1.25, "ss": 1.25, "ss_cold_hv": 2.5, "ff_rc_high": 2.5}
    assert powers["osc"] == {"ss_cold_hv": 2.5, "ff_rc_high": 2.5}

    # Refuse a missing record and a record without its power line
    (runs / "crossings-divider-ff_rc_high.txt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="divider record at ff_rc_high is missing"):
        datasheet.block_powers(runs, ends)
    (runs / "crossings-divider-ff_rc_high.txt").write_text("$ benches/divider.py\nbuf_power_mw = 4.0\n")
    with pytest.raises(datasheet.DatasheetError, match="no line 'div_power_mw"):
        datasheet.block_powers(runs, ends)


def test_crossing_conditions_come_from_the_osc_record(tmp_path):
    record = tmp_path / "crossings-osc-ss_rc_low.txt"
    record.write_text("$ benches/osc.py   (crossing ss_rc_low: ss, 1.71 V, 125 C, res low, cap low, coil 0.97)\n")
    assert datasheet.crossing_conditions(tmp_path, "ss_rc_low") == "ss, 125 C, 1.71 V, res low, cap low"
    record.write_text("$ benches/osc.py\n")
    with pytest.raises(datasheet.DatasheetError, match="gives no conditions"):
        datasheet.crossing_conditions(tmp_path, "ss_rc_low")
