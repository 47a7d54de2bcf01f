"""Band bank bench: step linearity of the differential capacitance."""
import math
import os
import sys
from pathlib import Path

CODES = 16
TABLE = "bank_codes.txt"
DECK = "run.sp"
HEADER = ("vdd", "frequency")


class BankError(ValueError):
    """A code table from which the bank's figures cannot be taken."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BankError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise BankError(f"{what} is {text!r}, not a finite number")
    return value


def read_table(path):
    """Return the header values and the capacitance and conductance of every code in a table of the deck."""
    path = Path(path)
    if not path.is_file():
        raise BankError(f"no code table {path}: the deck did not write it")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != len(HEADER) + CODES:
        raise BankError(f"{path.name} has {len(lines)} lines, not {len(HEADER)} header lines and {CODES} codes")

    # read the header
    header = {}
    for words, name in zip(lines, HEADER):
        if len(words) != 2 or words[0] != name:
            raise BankError(f"{path.name}: header line {' '.join(words)!r} is not '{name} VALUE'")
        header[name] = number(words[1], name)

    # read one row a code, in order
    capacitances, conductances = [], []
    for code, words in enumerate(lines[len(HEADER):]):
        if len(words) != 3:
            raise BankError(f"{path.name}: row {' '.join(words)!r} is not 'code capacitance conductance'")
        if number(words[0], "a code") != code:
            raise BankError(f"{path.name}: row {' '.join(words)!r} stands where code {code} belongs")
        capacitance = number(words[1], f"the capacitance of code {code}")
        if capacitance <= 0:
            raise BankError(f"{path.name}: code {code} reads {capacitance:g} F, not a capacitance")
        capacitances.append(capacitance)
        conductances.append(number(words[2], f"the conductance of code {code}"))
    return header, capacitances, conductances


def nonlinearity(capacitances):
    """Return the largest deviation of a step from the mean step in LSB, the mean step and the worst step's index.

    The LSB is the mean step, so a step against the bank's direction counts as more than one LSB.
    """
    if len(capacitances) < 3:
        raise BankError(f"{len(capacitances)} codes give no steps to compare")
    steps = [high - low for low, high in zip(capacitances, capacitances[1:])]
    mean_step = (capacitances[-1] - capacitances[0]) / len(steps)
    if mean_step == 0:
        raise BankError("the capacitance does not change from the first code to the last")
    deviations = [abs(step / mean_step - 1) for step in steps]
    worst = max(range(len(steps)), key=deviations.__getitem__)
    return deviations[worst], mean_step, worst


def bank_figures(capacitances, conductances, frequency):
    """Return the bank's figures from its capacitance (F) and conductance (S) at every code.

    Code 0 closes every switch and must be the bank's largest capacitance, the oscillator's lowest band.
    """
    dnl, mean_step, worst = nonlinearity(capacitances)
    if mean_step >= 0:
        raise BankError("the capacitance rises with the code, but code 0 must be the lowest band")
    if conductances[0] <= 0:
        raise BankError(f"code 0 has a conductance of {conductances[0]:g} S, so its Q can't be read")
    quality = 2 * math.pi * frequency * capacitances[0] / conductances[0]
    return dict(dnl_lsb=dnl, mean_step=-mean_step, worst=worst, q_code0=quality)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BankError("SIGNOFF_DIR is not set: run the deck through signoff sim")
    folder = Path(os.environ["SIGNOFF_DIR"])
    table = folder / TABLE
    print(f"bank: reading {table}", flush=True)
    header, capacitances, conductances = read_table(table)

    # refuse a table left by an earlier run
    deck = folder / DECK
    if deck.exists() and table.stat().st_mtime < deck.stat().st_mtime:
        raise BankError(f"{TABLE} is older than {DECK}, so this run did not write it")
    if "SIGNOFF_VDD" in os.environ and abs(header["vdd"] - float(os.environ["SIGNOFF_VDD"])) > 1e-6:
        raise BankError(f"the bits were driven from {header['vdd']:g} V, not the corner's {os.environ['SIGNOFF_VDD']} V")

    figures = bank_figures(capacitances, conductances, header["frequency"])
    print(f"bank: {CODES} codes at {header['frequency'] / 1e9:g} GHz, bits at {header['vdd']:g} V", flush=True)
    for code, capacitance in enumerate(capacitances):
        print(f"c_code{code}_ff = {capacitance * 1e15:.3f}")
    worst = figures["worst"]
    step = (capacitances[worst] - capacitances[worst + 1]) * 1e15
    print(f"bank: worst step from code {worst} to {worst + 1}, {step:.3f} fF", flush=True)
    print(f"mean_step_ff = {figures['mean_step'] * 1e15:.4f}")
    print(f"q_code0 = {figures['q_code0']:.2f}")
    print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BankError as error:
        print(f"bank: {error}", file=sys.stderr)
        sys.exit(1)
