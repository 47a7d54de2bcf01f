"""Band bank measurement tests"""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
from bank import BankError, bank_figures, nonlinearity, read_table  # noqa: E402

FIXED = 70e-15
UNIT = 17e-15


def binary_bank(weights=(1, 2, 4, 8)):
    """Return the capacitance of codes 0 to 15 where a bit at 0 closes its switch and adds its weight."""
    return [FIXED + UNIT * sum(weight for bit, weight in enumerate(weights) if not code >> bit & 1)
            for code in range(16)]


def with_steps(steps):
    capacitances = [FIXED + UNIT * sum(steps)]
    for step in steps:
        capacitances.append(capacitances[-1] - UNIT * step)
    return capacitances


# nonlinearity

def test_a_binary_bank_has_no_nonlinearity():
    print("a bank of exactly 1, 2, 4 and 8 units steps by one unit at every code")
    dnl, mean_step, _ = nonlinearity(binary_bank())
    assert dnl == pytest.approx(0, abs=1e-12)
    assert mean_step == pytest.approx(-UNIT)


def test_a_step_off_by_three_tenths_reads_three_tenths():
    print("one step 0.3 LSB long and one 0.3 LSB short keep the mean, so the worst reads 0.3")
    steps = [1.0] * 15
    steps[4], steps[9] = 1.3, 0.7
    dnl, mean_step, worst = nonlinearity(with_steps(steps))
    assert dnl == pytest.approx(0.3)
    assert mean_step == pytest.approx(-UNIT)
    assert worst in (4, 9)


def test_a_lone_long_step_is_measured_against_the_mean_it_moves():
    print("one step of 1.3 units among fourteen of one: the LSB is 15.3/15 units")
    steps = [1.0] * 15
    steps[7] = 1.3
    dnl, _, worst = nonlinearity(with_steps(steps))
    assert dnl == pytest.approx(1.3 / (15.3 / 15) - 1)
    assert worst == 7


def test_a_short_step_counts_as_a_long_one():
    print("one step of 0.6 units among fourteen of one reads its shortfall against 14.6/15 units")
    steps = [1.0] * 15
    steps[5] = 0.6
    dnl, _, worst = nonlinearity(with_steps(steps))
    assert dnl == pytest.approx(1 - 0.6 / (14.6 / 15))
    assert worst == 5


@pytest.mark.parametrize("where", [0, 14])
def test_the_worst_step_is_found_at_either_end(where):
    print(f"a step of 1.4 units at step {where} is the worst, read in both orders of the codes")
    steps = [1.0] * 15
    steps[where] = 1.4
    forward = nonlinearity(with_steps(steps))
    backward = nonlinearity(with_steps(steps)[::-1])
    assert forward[2] == where
    assert backward[2] == 14 - where
    assert forward[0] == pytest.approx(backward[0])
    assert forward[0] == pytest.approx(1.4 / (15.4 / 15) - 1)


def test_unequal_steps_keep_their_order():
    print("a step 0.2 LSB off must read less than one 0.4 LSB off, whichever comes first")
    small, large = [1.0] * 15, [1.0] * 15
    small[3], small[11] = 1.2, 0.8
    large[3], large[11] = 0.6, 1.4
    assert nonlinearity(with_steps(small))[0] == pytest.approx(0.2)
    assert nonlinearity(with_steps(large))[0] == pytest.approx(0.4)


def test_a_doubled_bit_fails_the_row():
    print("a most significant bit of 16 units in place of 8 reads far above 0.5 LSB")
    dnl, _, worst = nonlinearity(binary_bank((1, 2, 4, 16)))
    assert dnl > 0.5
    assert worst == 7


def test_a_bit_of_swapped_sign_fails_the_row():
    print("a bit that adds capacitance when it is set turns its steps back")
    capacitances = binary_bank()
    swapped = [capacitance + (2 if code & 2 else -2) * UNIT for code, capacitance in enumerate(capacitances)]
    dnl, _, _ = nonlinearity(swapped)
    assert dnl > 1


def test_a_flat_bank_has_no_lsb():
    print("a bank with the same capacitance at every code can't be measured")
    with pytest.raises(BankError):
        nonlinearity([FIXED] * 16)


# bank_figures

def test_the_bank_must_fall_from_code_zero():
    print("a bank whose capacitance rises with the code has its bits inverted")
    with pytest.raises(BankError, match="rises"):
        bank_figures(binary_bank()[::-1], [1e-4] * 16, 3.06e9)


def test_quality_of_the_lowest_band():
    print("300 fF and 100 uS at 3.06 GHz give Q = 2 pi f C / G = 57.7")
    capacitances = with_steps([1.0] * 15)
    capacitances = [capacitance - capacitances[0] + 300e-15 for capacitance in capacitances]
    figures = bank_figures(capacitances, [100e-6] * 16, 3.06e9)
    assert figures["q_code0"] == pytest.approx(2 * math.pi * 3.06e9 * 300e-15 / 100e-6)
    assert figures["mean_step"] == pytest.approx(UNIT)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)


# read_table

def test_a_table_of_the_deck_reads_back():
    print("the tt table of the schematic gives 16 codes and its known nonlinearity")
    header, capacitances, conductances = read_table(CASES / "bank-codes-tt.txt")
    assert header == {"vdd": 1.8, "frequency": 3.06e9}
    assert len(capacitances) == len(conductances) == 16
    assert capacitances[0] == pytest.approx(324.702e-15)
    assert nonlinearity(capacitances)[0] == pytest.approx(19.195 / ((324.702 - 69.889) / 15) - 1, rel=1e-3)


@pytest.mark.parametrize("case", ["bank-codes-cut.txt", "bank-codes-nan.txt", "no-such-table.txt"])
def test_a_cut_garbled_or_missing_table_fails(case):
    print(f"{case} must fail")
    with pytest.raises(BankError):
        read_table(CASES / case)


def test_rows_out_of_order_fail(tmp_path):
    print("a table with two codes exchanged must fail")
    lines = (CASES / "bank-codes-tt.txt").read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    (tmp_path / "bank_codes.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(BankError, match="belongs"):
        read_table(tmp_path / "bank_codes.txt")


# the bench's post

def run_post(folder, **environment):
    return subprocess.run([sys.executable, str(ROOT / "benches/bank.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)} | environment)


def test_the_post_prints_its_figure(tmp_path):
    print("the post prints dnl_lsb from the table in the run folder")
    shutil.copy(CASES / "bank-codes-tt.txt", tmp_path / "bank_codes.txt")
    done = run_post(tmp_path, SIGNOFF_VDD="1.8")
    assert done.returncode == 0, done.stderr
    assert "dnl_lsb = 0.1299" in done.stdout
    assert "c_code15_ff = 69.889" in done.stdout


@pytest.mark.parametrize("case", ["bank-codes-cut.txt", None])
def test_the_post_fails_without_a_figure(tmp_path, case):
    print(f"the post exits non-zero and prints no figure for {case or 'a missing table'}")
    if case:
        shutil.copy(CASES / case, tmp_path / "bank_codes.txt")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "dnl_lsb" not in done.stdout


def test_the_post_refuses_a_table_of_another_run(tmp_path):
    print("a table older than the deck, or driven from another supply, is not this run's")
    shutil.copy(CASES / "bank-codes-tt.txt", tmp_path / "bank_codes.txt")
    done = run_post(tmp_path, SIGNOFF_VDD="1.71")
    assert done.returncode != 0 and "dnl_lsb" not in done.stdout
    (tmp_path / "run.sp").write_text("* newer deck\n")
    os.utime(tmp_path / "bank_codes.txt", (1e9, 1e9))
    done = run_post(tmp_path, SIGNOFF_VDD="1.8")
    assert done.returncode != 0 and "dnl_lsb" not in done.stdout
