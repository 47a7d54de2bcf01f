#!/usr/bin/env python3
"""Band maps for the logic testbench, from the recorded osc bench output."""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
BANDS = 16
WINDOW_MARGIN = 0.3
HEADER = re.compile(r"^osc bench at (\w+): (\d+) bands, levels ([-+0-9.eE, ]+) V\s*$")
ROW = re.compile(r"^band\s+(\d+):\s+(.*?)\s+GHz\s*$")


class BandMapError(ValueError):
    """An osc record that cannot give a band map."""


def parse(text, corner):
    """Return (vdd, levels, frequencies in Hz a band) from the osc bench output of one corner."""
    lines = text.splitlines()
    heads = [HEADER.match(line) for line in lines]
    heads = [match for match in heads if match]
    if len(heads) != 1:
        raise BandMapError(f"expected one osc bench header, found {len(heads)}")
    name, count, level_text = heads[0].groups()
    if name != corner:
        raise BandMapError(f"record is for corner {name}, not {corner}")
    if int(count) != BANDS:
        raise BandMapError(f"record has {count} bands, not {BANDS}")
    try:
        levels = [float(value) for value in level_text.split(",")]
    except ValueError as error:
        raise BandMapError(f"garbled levels: {level_text!r}") from error
    if len(levels) < 3 or any(b <= a for a, b in zip(levels, levels[1:])):
        raise BandMapError("levels must be three or more and increase")

    # Check the window and mid-rail that the osc bench uses
    vdd = levels[-1] + WINDOW_MARGIN
    if abs(levels[0] - WINDOW_MARGIN) > 0.005:
        raise BandMapError(f"lowest level {levels[0]} V is not the window edge")
    middle = len(levels) // 2
    if abs(levels[middle] - vdd / 2) > 0.005:
        raise BandMapError(f"middle level {levels[middle]} V is not mid-rail of {vdd:.3f} V")

    rows = {}
    for line in lines:
        if line.startswith("band") and "failed" in line:
            raise BandMapError(f"osc bench reports a failure: {line.strip()}")
        match = ROW.match(line)
        if not match:
            continue
        band = int(match.group(1))
        if band in rows:
            raise BandMapError(f"band {band} appears twice")
        try:
            values = [float(value) * 1e9 for value in match.group(2).split()]
        except ValueError as error:
            raise BandMapError(f"garbled row of band {band}") from error
        if len(values) != len(levels):
            raise BandMapError(f"band {band} has {len(values)} frequencies for {len(levels)} levels")
        if not all(math.isfinite(v) and 1e9 < v < 10e9 for v in values):
            raise BandMapError(f"band {band} has a frequency outside 1 to 10 GHz")
        if any(b <= a for a, b in zip(values, values[1:])):
            raise BandMapError(f"band {band} does not rise with vctrl")
        rows[band] = values
    missing = sorted(set(range(BANDS)) - set(rows))
    if missing:
        raise BandMapError(f"bands missing: {missing}")
    extra = sorted(set(rows) - set(range(BANDS)))
    if extra:
        raise BandMapError(f"bands out of range: {extra}")
    frequencies = [rows[band] for band in range(BANDS)]
    mids = [row[middle] for row in frequencies]
    if any(b <= a for a, b in zip(mids, mids[1:])):
        raise BandMapError("mid-rail frequency does not rise with the band code")
    return vdd, levels, frequencies


def render(corner, source, vdd, levels, frequencies):
    lines = [f"# melclk band map at {corner}, from {source}",
             "# vdd (V) and number of vctrl levels",
             f"{vdd:.4f} {len(levels)}",
             "# vctrl levels (V)",
             " ".join(f"{level:.4f}" for level in levels),
             "# frequency (Hz) at each level, bands 0 to 15"]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in frequencies]
    return "\n".join(lines) + "\n"


def generate(corner, runs=ROOT / "runs", cases=ROOT / "tests/cases"):
    """Write tests/cases/bandmap-CORNER.txt from runs/osc-CORNER.txt and return its path."""
    source = Path(runs) / f"osc-{corner}.txt"
    if not source.is_file():
        raise BandMapError(f"{source} is missing: run the osc bench at {corner} first")
    vdd, levels, frequencies = parse(source.read_text(), corner)
    target = Path(cases) / f"bandmap-{corner}.txt"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(render(corner, f"runs/osc-{corner}.txt", vdd, levels, frequencies))
    return target


def main(argv):
    corners = argv or list(CORNERS)
    failed = False
    for corner in corners:
        if corner not in CORNERS:
            print(f"bandmap: unknown corner {corner}")
            failed = True
            continue
        try:
            path = generate(corner)
        except BandMapError as error:
            print(f"bandmap {corner}: {error}")
            failed = True
            continue
        print(f"bandmap {corner}: wrote {path.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
