import math
import os
from pathlib import Path

import pytest

from moori import devices

CASES = Path(__file__).parent / "cases" / "tables"
SCRATCH = Path(__file__).parents[1] / "build" / "scratch_tables" / "pytest"


# Reader on synthetic tables

def test_lookup_is_exact_on_bilinear_data():
    table = devices.read_table(CASES / "good.csv")
    point = table.point(0.15, 0.15, 3)
    assert point["id"] == pytest.approx(3 * (1e-6 + 1.5e-6) * 1.15, rel=1e-9)
    assert point["gm"] == pytest.approx(3 * 1e-5 * 1.15, rel=1e-9)
    assert point["cdd"] == pytest.approx(6e-17, rel=1e-9)
    assert point["ft"] == pytest.approx(3.45e-5 / (2 * math.pi * 3e-17), rel=1e-9)


def test_vgs_for_gm_id_and_current():
    table = devices.read_table(CASES / "good.csv")
    assert table.vgs_for_gm_id(5.0, 0.15, 3) == pytest.approx(0.1, abs=1e-3)
    assert table.vgs_for_gm_id(4.0, 0.1, 1) == pytest.approx(0.15, abs=1e-3)
    assert table.vgs_for_current(2.2e-6, 0.1, 1) == pytest.approx(0.1, abs=1e-6)


def test_lookup_outside_the_table_fails():
    table = devices.read_table(CASES / "good.csv")
    with pytest.raises(ValueError, match="outside"):
        table.point(0.3, 0.15, 1)
    with pytest.raises(ValueError, match="not reached"):
        table.vgs_for_gm_id(20.0, 0.15, 1)


def test_missing_table_names_the_file():
    path = CASES / "no_such_table.csv"
    with pytest.raises(devices.TableError, match="no_such_table.csv.*missing"):
        devices.read_table(path)


@pytest.mark.parametrize("name, reason", [
    ("empty.csv", "empty"),
    ("header_only.csv", "no rows"),
    ("wrong_columns.csv", "has columns"),
    ("not_a_number.csv", "line 6 holds a value that is not a number"),
    ("nan_value.csv", "line 7 holds NaN"),
    ("short_row.csv", "line 8 has 11 fields"),
    ("incomplete_grid.csv", "do not fill a grid"),
])
def test_bad_table_fails_naming_the_file(name, reason):
    with pytest.raises(devices.TableError) as error:
        devices.read_table(CASES / name)
    assert name in str(error.value)
    assert reason in str(error.value)


def test_junction_parameters_scale_with_fins():
    one, four = devices.junction_parameters(1), devices.junction_parameters(4)
    assert one["adej"] == pytest.approx(27e-9 * 34e-9)
    assert four["adej"] == pytest.approx(4 * one["adej"])
    assert four["pdej"] == pytest.approx(2 * (4 * 27e-9 + 34e-9))


# Real sweep

def test_sweep_nmos_lvt_at_tt():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the sweep can't run")
    path = devices.sweep("nmos_lvt", "tt", SCRATCH / "tables", SCRATCH)
    table = devices.read_table(path)

    for vgs in (0.2, 0.3, 0.4):
        assert 5 < table.point(vgs, 0.4, 2)["gm_id"] < 35
    assert table.point(0.5, 0.5, 1)["ft"] > 100e9

    point = table.point(0.4, 0.4, 4)
    assert point["id"] == pytest.approx(4 * table.point(0.4, 0.4, 1)["id"], rel=0.02)
    assert 0 < point["cjd"] < point["cdd"]
    assert point["cgg"] > 0
