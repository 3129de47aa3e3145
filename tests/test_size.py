import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import size  # noqa: E402


class FlatTables:
    passive = {"rppd": (260.0, 0.0), "rhigh": (1400.0, 0.0), "rsil": (7.0, 0.0)}


def kit_length(values, width, delta):
    segment, bends = float(values["l"][:-1]), int(values["b"])
    return (bends + 1) * segment + bends * (2 / size.BEND_KAPPA * (width + delta) + size.BEND_SPACE_UM)


def test_straight_resistor_keeps_its_length():
    values, _ = size.size_resistor(FlatTables, "core_r1", {"device": "rppd", "r": 26000, "w": 0.5, "reason": "x"})
    assert values == {"w": "0.50u", "l": "50.00u", "r": "26000"}


@pytest.mark.parametrize("device, delta", [("rppd", 0.006), ("rhigh", -0.04)])
def test_bent_resistor_gives_the_kit_model_the_same_length(device, delta):
    sheet = FlatTables.passive[device][0]
    entry = {"device": device, "r": sheet * 1166, "w": 0.5, "b": 11, "reason": "x"}
    values, note = size.size_resistor(FlatTables, "core_r1", entry)
    assert values["b"] == "11" and note.endswith("12 segments")
    assert kit_length(values, 0.5, delta) == pytest.approx(583.0, abs=0.07)


@pytest.mark.parametrize("entry, message", [
    ({"device": "rppd", "r": 26000, "w": 0.5, "b": -1}, "whole number"),
    ({"device": "rppd", "r": 26000, "w": 0.5, "b": 1.5}, "whole number"),
    ({"device": "rsil", "r": 50, "w": 4.5, "b": 1}, "takes no bends"),
    ({"device": "rppd", "r": 2600, "w": 0.5, "b": 9}, "shorter than 1 um"),
])
def test_bad_bends_are_refused(entry, message):
    with pytest.raises(size.SizeError, match=message):
        size.size_resistor(FlatTables, "core_r1", {**entry, "reason": "x"})
