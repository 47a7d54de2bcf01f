"""Band maps and case results of the logic bench"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches"))
import bandmap  # noqa: E402
import logic  # noqa: E402

LEVELS = "0.3, 0.45, 0.75, 0.9, 1.05, 1.35, 1.5"


def record(corner="tt", rows=None, levels=LEVELS):
    """Return an osc bench record with 16 bands 30 MHz apart and 20 MHz per level."""
    if rows is None:
        rows = {band: [2.8 + 0.03 * band + 0.02 * i for i in range(7)] for band in range(16)}
    lines = [f"osc bench at {corner}: 16 bands, levels {levels} V"]
    # the osc bench prints bands in the order they finish
    for band in sorted(rows, key=lambda b: (b % 3, b)):
        lines.append(f"band {band:2d}: " + " ".join(f"{f:.4f}" for f in rows[band]) + " GHz")
    lines.append("fmin_ghz = 2.8000")
    return "\n".join(lines) + "\n"


def test_known_record():
    vdd, levels, frequencies = bandmap.parse(record(), "tt")
    assert vdd == pytest.approx(1.8)
    assert levels[3] == pytest.approx(0.9)
    assert len(frequencies) == 16
    # rows come back in band order, in Hz
    assert frequencies[0][0] == pytest.approx(2.8e9)
    assert frequencies[5][3] == pytest.approx(2.8e9 + 0.15e9 + 0.06e9)
    assert frequencies[15][6] == pytest.approx(3.37e9)


def test_ss_levels_give_the_ss_supply():
    levels = "0.3, 0.439, 0.716, 0.855, 0.995, 1.27, 1.41"
    vdd, _, _ = bandmap.parse(record("ss", levels=levels), "ss")
    assert vdd == pytest.approx(1.71)


def test_written_map_round_trips(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "osc-tt.txt").write_text(record())
    path = bandmap.generate("tt", runs=runs, cases=tmp_path / "cases")
    numbers = [float(value) for line in path.read_text().splitlines()
               if not line.startswith("#") for value in line.split()]
    assert numbers[:2] == [pytest.approx(1.8), 7]
    assert len(numbers) == 2 + 7 + 16 * 7
    assert numbers[9] == pytest.approx(2.8e9)
    assert numbers[-1] == pytest.approx(3.37e9)


def test_missing_record_fails(tmp_path):
    with pytest.raises(bandmap.BandMapError, match="missing"):
        bandmap.generate("ss", runs=tmp_path, cases=tmp_path / "cases")
    assert not (tmp_path / "cases/bandmap-ss.txt").exists()


def test_record_of_another_corner_fails():
    with pytest.raises(bandmap.BandMapError, match="corner"):
        bandmap.parse(record("ff"), "ss")


@pytest.mark.parametrize("damage", ["drop_band", "short_row", "failed_band", "no_header", "bad_number",
                                    "falling_band", "swapped_bands"])
def test_garbled_record_fails(damage):
    rows = {band: [2.8 + 0.03 * band + 0.02 * i for i in range(7)] for band in range(16)}
    text = None
    if damage == "drop_band":
        del rows[7]
    elif damage == "short_row":
        rows[3] = rows[3][:6]
    elif damage == "falling_band":
        rows[9] = rows[9][::-1]
    elif damage == "swapped_bands":
        rows[4], rows[5] = rows[5], rows[4]
    text = record(rows=rows)
    if damage == "failed_band":
        text += "band 11: failed: no oscillation\n"
    elif damage == "no_header":
        text = "\n".join(text.splitlines()[1:])
    elif damage == "bad_number":
        text = text.replace("band  2: 2.8600", "band  2: 2.8x00")
    with pytest.raises(bandmap.BandMapError):
        bandmap.parse(text, "tt")


def fake_case(tmp_path, lines, status=0):
    """Return a stand-in for the testbench binary that prints lines and exits with status."""
    script = tmp_path / "fake_tb"
    body = "".join(f"echo '{line}'\n" for line in lines)
    script.write_text(f"#!/bin/sh\n{body}exit {status}\n")
    script.chmod(0o755)
    return script


def test_case_failures_are_counted(tmp_path):
    binary = fake_case(tmp_path, ["case cold24", "  FAILED  lock", "result cold24: 2 failed of 9 checks at 20 us"])
    assert logic.run_case(binary, tmp_path, "cold24@1", "tt") == 2
    assert logic.run_case(fake_case(tmp_path, ["result cold24: 0 failed of 9 checks"]), tmp_path, "cold24", "tt") == 0


@pytest.mark.parametrize("lines, status", [
    ([], 0),
    (["result cold24: 0 failed of 9 checks"], 1),
    (["result cold24: 0 failed of 0 checks"], 0),
    (["result cold25: 0 failed of 9 checks"], 0),
    (["result cold24: cannot run"], 0),
])
def test_case_that_cannot_run_counts_as_failed(tmp_path, lines, status):
    assert logic.run_case(fake_case(tmp_path, lines, status), tmp_path, "cold24", "tt") == 1


def test_case_without_band_map_counts_as_failed(tmp_path):
    binary = fake_case(tmp_path, ["result cold24: 0 failed of 9 checks"])
    assert logic.run_case(binary, tmp_path, "cold24", "zz") == 1


def test_case_reports_are_printed(tmp_path, capsys):
    binary = fake_case(tmp_path, ["case write_div_ctrl", "  report search starts 2, searches 1",
                                  "  ok      lock", "result write_div_ctrl: 0 failed of 10 checks"])
    assert logic.run_case(binary, tmp_path, "write_div_ctrl@3", "tt") == 0
    printed = capsys.readouterr().out.splitlines()
    assert "case write_div_ctrl@3 at tt: search starts 2, searches 1" in printed
    assert not any("lock" in line for line in printed)


def test_random_start_passes_its_seed(tmp_path, capsys):
    script = tmp_path / "fake_tb"
    script.write_text("#!/bin/sh\necho \"  report arguments $*\"\necho 'result registers: 1 failed of 22 checks'\n")
    script.chmod(0o755)
    assert logic.run_case(script, tmp_path, "registers", "tt", 13) == 1
    printed = capsys.readouterr().out.splitlines()
    arguments = next(line for line in printed if "arguments" in line)
    assert arguments.startswith("case registers at tt from random state 13: ")
    assert "+verilator+rand+reset+2 +verilator+seed+13 " in arguments
    assert "+verilator+rand+reset+1" not in arguments
    assert (tmp_path / "case-registers-tt-seed13.log").is_file()


def test_start_from_ones_without_seed(tmp_path, capsys):
    script = tmp_path / "fake_tb"
    script.write_text("#!/bin/sh\necho \"  report arguments $*\"\necho 'result cold24: 0 failed of 9 checks'\n")
    script.chmod(0o755)
    assert logic.run_case(script, tmp_path, "cold24@2", "ss") == 0
    printed = capsys.readouterr().out.splitlines()
    assert "case cold24@2 at ss: arguments +verilator+rand+reset+1 +case=cold24 " in " ".join(printed)
    assert "seed" not in " ".join(printed)


def test_random_starts_rerun_listed_cases_with_fixed_seeds():
    # a seed of 0 would let the simulator pick one
    assert logic.RANDOM_STARTS
    for name, seed in logic.RANDOM_STARTS:
        assert name in logic.CASES or name in logic.COLD
        assert isinstance(seed, int) and seed > 0
    assert len({seed for _, seed in logic.RANDOM_STARTS}) == len(logic.RANDOM_STARTS)
