"""Osc output parser"""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import plots  # noqa: E402

HEADER = "osc bench at tt: 3 bands, levels 0.3, 0.9, 1.5 V\n"
BAND0 = "band  0: 2.8000 2.8500 2.9000 GHz\n"
BAND1 = "band  1: 2.9100 2.9600 3.0100 GHz\n"
BAND2 = "band  2: 3.0200 3.0700 3.1200 GHz\n"
FIGURES = "fmin_ghz = 2.8000\ncm_ratio = 0.0936\n"


def write(folder, text):
    path = folder / "osc.txt"
    path.write_text(text)
    return path


# Known input

def test_levels_and_frequencies_per_band(tmp_path):
    corner, levels, frequencies = plots.read_osc(write(tmp_path, HEADER + BAND0 + BAND1 + BAND2 + FIGURES))
    assert corner == "tt"
    assert levels == [0.3, 0.9, 1.5]
    assert frequencies == [[2.80, 2.85, 2.90], [2.91, 2.96, 3.01], [3.02, 3.07, 3.12]]


def test_band_order_does_not_matter(tmp_path):
    ordered = plots.read_osc(write(tmp_path, HEADER + BAND0 + BAND1 + BAND2 + FIGURES))
    shuffled = plots.read_osc(write(tmp_path, HEADER + BAND2 + BAND0 + BAND1 + FIGURES))
    assert shuffled == ordered
    assert shuffled[2][2] == [3.02, 3.07, 3.12]


def test_other_band_mentions_are_ignored(tmp_path):
    text = HEADER + BAND0 + BAND1 + BAND2 + "Kvco of band 1 (vctrl V, MHz/V): 0.600 124.8\n" + FIGURES
    assert plots.read_osc(write(tmp_path, text))[2][1] == [2.91, 2.96, 3.01]


# Garbled input

@pytest.mark.parametrize("text, message", [
    (BAND0 + BAND1 + BAND2, "missing levels line"),
    (HEADER + HEADER + BAND0 + BAND1 + BAND2, "2 levels lines"),
    (HEADER + BAND0 + "band  1: 2.9100 2.9600 GHz\n" + BAND2, "2 values for 3 levels"),
    (HEADER + BAND0 + "band  1: 2.91 2.96 3.01 3.06 GHz\n" + BAND2, "4 values for 3 levels"),
    (HEADER + BAND0 + BAND1 + BAND1 + BAND2, "duplicated band"),
    (HEADER + BAND0 + BAND2, "missing band 1"),
    (HEADER + BAND0 + BAND1 + BAND2 + "band  3: 3.1 3.2 3.3 GHz\n", "outside the 3 bands"),
    (HEADER + BAND0 + "band 1: failed: no oscillation\n" + BAND2, "not a frequency line"),
    (HEADER + BAND0 + "band  1: 2.91 x 3.01 GHz\n" + BAND2, "not a number"),
])
def test_garbled_input_raises(tmp_path, text, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_osc(write(tmp_path, text))


def test_missing_file_raises(tmp_path):
    with pytest.raises(plots.PlotError, match="no such osc bench output"):
        plots.read_osc(tmp_path / "absent.txt")


# Light import

def test_parser_leaves_matplotlib_unloaded(tmp_path):
    path = write(tmp_path, HEADER + BAND0 + BAND1 + BAND2)
    script = (f"import sys; sys.path.insert(0, {str(Path(plots.__file__).parent)!r}); import plots; "
              f"plots.read_osc({str(path)!r}); assert 'matplotlib' not in sys.modules")
    subprocess.run([sys.executable, "-c", script], check=True)
