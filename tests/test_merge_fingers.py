import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "flow" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)


def merged(tmp_path):
    out = tmp_path / "merged.spice"
    merge_fingers.main(["merge_fingers.py", str(ROOT / "tests" / "cases" / "merge_fingers.spice"), str(out)])
    return out.read_text().splitlines()


def device(lines, subckt, name):
    inside = False
    for line in lines:
        if line.startswith(".subckt"):
            inside = line.split()[1] == subckt
        elif inside and line.split()[0] == name:
            return dict(item.split("=", 1) for item in line.split()[6:])
    raise AssertionError(f"{subckt}/{name} missing")


def test_swapped_fingers_merge_with_their_areas_kept(tmp_path):
    lines = merged(tmp_path)
    switch = device(lines, "slice", "X0")
    assert switch["m"] == "2"
    assert float(switch["ad"]) * 2 == pytest.approx(1.7e-12)
    assert float(switch["ps"]) * 2 == pytest.approx(7.2e-6)
    assert not any(line.startswith("X1 ") for line in lines[:8])


def test_other_widths_devices_and_lines_stay(tmp_path):
    lines = merged(tmp_path)
    assert device(lines, "slice", "X2")["m"] == "1"
    assert device(lines, "slice", "X3")["m"] == "1"
    assert "C0 OUT VSS 1f" in lines


def test_subcircuits_merge_apart_and_a_multiplier_is_kept(tmp_path):
    lines = merged(tmp_path)
    assert device(lines, "other", "X0")["m"] == "1"
    assert device(lines, "other", "X1")["m"] == "4"


def test_a_missing_input_fails(tmp_path):
    with pytest.raises(OSError):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
