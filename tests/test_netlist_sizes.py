"""Kit device sizes in the leaf netlists"""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
KIT = "sky130_fd_pr__"
SIZES = ("w", "l", "nf", "mult", "m", "mf")
REQUIRED = {"nfet": ("w", "l"), "pfet": ("w", "l"), "res_": ("w", "l"), "cap_mim": ("w", "l")}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[fpnumkg])?$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """Return the value of a plain SPICE number, or None when it is not one."""
    match = NUMBER.match(text)
    if not match:
        return None
    digits = text[:len(text) - len(match.group(3) or "")]
    return float(digits) * SCALE.get((match.group(3) or "").lower(), 1.0)


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def kit_devices(text):
    """Return (instance, model, parameters) for every kit device instance."""
    devices = []
    for line in logical_lines(text):
        if line[0] not in "xX":
            continue
        words = re.sub(r"'[^']*'", "'expr'", line).split()
        positional = [word for word in words if "=" not in word]
        models = [word for word in positional if word.startswith(KIT)]
        if not models:
            continue
        parameters = {}
        for word in words:
            if "=" in word:
                key, _, value = word.partition("=")
                parameters[key.lower()] = value
        devices.append((words[0], models[0], parameters))
    return devices


def size_errors(text):
    """Return one message for every kit device size that is missing, garbled, zero or negative."""
    errors = []
    for instance, model, parameters in kit_devices(text):
        kind = model[len(KIT):]
        for prefix, keys in REQUIRED.items():
            if kind.startswith(prefix):
                errors += [f"{instance} {model}: {key.upper()} not given" for key in keys if key not in parameters]
        for key in SIZES:
            if key not in parameters:
                continue
            value = spice_number(parameters[key])
            if value is None:
                errors.append(f"{instance} {model}: {key.upper()}={parameters[key]} is not a number")
            elif value <= 0:
                errors.append(f"{instance} {model}: {key.upper()}={parameters[key]} is not positive")
    return errors


def test_every_leaf_netlist_has_real_sizes():
    netlists = sorted((ROOT / "build/xschem").glob("*.spice"))
    assert netlists, "no netlists under build/xschem: run make netlist first"
    print(f"checking {len(netlists)} leaf netlists")
    for path in netlists:
        errors = size_errors(path.read_text())
        assert not errors, f"{path.name}: " + "; ".join(errors)
        assert kit_devices(path.read_text()), f"{path.name}: no kit device found"


def test_rejects_crafted_bad_sizes():
    errors = size_errors((CASES / "bad_sizes.spice").read_text())
    print("\n".join(errors))
    expected = ["XR1 sky130_fd_pr__res_high_po: L=-0.56", "XR2 sky130_fd_pr__res_high_po: W=0",
                "XC1 sky130_fd_pr__cap_mim_m3_1: L=0", "XM1 sky130_fd_pr__nfet_01v8: NF=0",
                "XM2 sky130_fd_pr__pfet_01v8: MULT=0", "XM3 sky130_fd_pr__nfet_01v8: L not given"]
    for message in expected:
        assert any(error.startswith(message) for error in errors), message
    assert len(errors) == len(expected)


def test_rejects_garbled_sizes():
    errors = size_errors((CASES / "garbled_sizes.spice").read_text())
    assert any("L=5.5.4 is not a number" in error for error in errors)
    assert any("W=ten is not a number" in error for error in errors)


def test_accepts_plain_and_scaled_sizes():
    text = ("XR1 a b vss sky130_fd_pr__res_high_po W=0.5 L=30 mult=1 m=1\n"
            "XM1 a b c vss sky130_fd_pr__nfet_01v8 L=0.15\n+ W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' m=1\n"
            "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=4.45 L=4.45 MF=1 m=1\nC20 gp vss 10f m=1\n")
    assert size_errors(text) == []
    assert [device[0] for device in kit_devices(text)] == ["XR1", "XM1", "XC1"]


@pytest.mark.parametrize("text, value", [("1.5", 1.5), ("2u", 2e-6), ("-0.56", -0.56), ("1e-3", 1e-3),
                                         ("3meg", 3e6), ("abc", None), ("1.2.3", None), ("", None)])
def test_spice_number(text, value):
    result = spice_number(text)
    assert result == (pytest.approx(value) if value is not None else None)
