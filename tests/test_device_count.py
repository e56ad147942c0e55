from pathlib import Path

import pytest

from moori import spice

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
CASES = Path(__file__).resolve().parent / "cases" / "device_count"


def subcircuits(folder):
    """{name: (transistors, [instantiated subcircuit names])} of every .sp file in folder."""
    found = {}
    for path in sorted(folder.glob("*.sp")):
        name, devices, children = None, 0, []
        for line in spice.logical_lines(path.read_text()):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                name, devices, children = words[1].lower(), 0, []
            elif key.startswith(".ends"):
                if name is None:
                    raise ValueError(f"{path.name}: .ends without .subckt")
                found[name] = (devices, children)
                name = None
            elif name is None:
                continue
            elif key.startswith("n"):
                devices += 1
            elif key.startswith("x"):
                children.append([w for w in words[1:] if "=" not in w][-1].lower())
    return found


def flattened(cells, name):
    if name not in cells:
        raise KeyError(f"no subcircuit {name}")
    devices, children = cells[name]
    return devices + sum(flattened(cells, child) for child in children)


def test_rx_slice_holds_at_most_1150_transistors():
    cells = subcircuits(CIRCUITS)
    assert flattened(cells, "rx_slice") <= 1150


def test_offset_dac_holds_at_most_32_transistors():
    assert flattened(subcircuits(CIRCUITS), "offset_dac") <= 32


def test_phase_interpolator_has_no_static_inverters():
    devices, _ = subcircuits(CIRCUITS)["phase_interpolator"]
    assert devices == 176


def test_count_follows_instances_and_continuations():
    cells = subcircuits(CASES)
    assert cells["pair"] == (2, [])
    assert flattened(cells, "top") == 2 * 2 + 3


def test_missing_leaf_fails():
    cells = subcircuits(CASES)
    with pytest.raises(KeyError, match="absent"):
        flattened(cells, "orphan")
