import math
import os
from pathlib import Path

import pytest

from moori import devices, sizing

SCRATCH = Path(__file__).parents[1] / "build" / "scratch_tables" / "pytest_sizing"


# Bias equation

def test_worked_case_with_v_star_of_two_id_over_gm():
    current = sizing.bias_current(gain=2, w_bw=80e9, v_star=0.2, c_load=10e-15, w_t=400e9, gamma=1)
    assert current == pytest.approx(267e-6, abs=1e-6)


def test_self_loading_raises_gm_and_has_a_limit():
    assert sizing.preamp_gm(2, 80e9, 10e-15, 400e9, gamma=2) == pytest.approx(
        2 * 80e9 * 10e-15 / (1 - 2 * 80e9 * 2 / 400e9))
    with pytest.raises(ValueError, match="self-loading"):
        sizing.preamp_gm(2, 80e9, 10e-15, 400e9, gamma=2.5)


# CTLE equations

def test_ctle_round_trip():
    targets = sizing.CtleSystem(a_pk=2.3, a_dc=0.7, w_bw=2 * math.pi * 15e9,
                                w_zero=2 * math.pi * 2.1e9)
    circuit = sizing.ctle_circuit(targets, c_l=17e-15)
    back = sizing.ctle_system(circuit)
    for name in ("a_pk", "a_dc", "w_bw", "w_zero"):
        assert getattr(back, name) == pytest.approx(getattr(targets, name), rel=1e-9)


def test_ctle_values_and_half_circuit():
    targets = sizing.CtleSystem(a_pk=2.0, a_dc=0.5, w_bw=1e11, w_zero=1e10)
    circuit = sizing.ctle_circuit(targets, c_l=10e-15)
    assert circuit.g_m == pytest.approx(2e-3, rel=1e-12)
    assert circuit.r_l == pytest.approx(1000, rel=1e-12)
    assert circuit.r_s == pytest.approx(1500, rel=1e-12)
    assert circuit.c_s == pytest.approx(2e-3 / 1e10 * 0.5 / 1.5, rel=1e-12)
    assert circuit.source_resistor == pytest.approx(3000, rel=1e-12)
    assert circuit.source_capacitor == pytest.approx(circuit.c_s / 2, rel=1e-12)
    with pytest.raises(ValueError):
        sizing.ctle_circuit(sizing.CtleSystem(a_pk=1.0, a_dc=1.2, w_bw=1e11, w_zero=1e10), 1e-15)


# Error-rate margin

@pytest.mark.parametrize("ber, q", [(1e-12, 7.03), (1e-20, 9.26)])
def test_margin_at_error_rate(ber, q):
    assert sizing.q_for_ber(ber) == pytest.approx(q, abs=0.01)
    assert sizing.ber_for_q(sizing.q_for_ber(ber)) == pytest.approx(ber, rel=1e-9)


def test_error_rate_at_margin():
    assert sizing.ber_for_q(7.034) == pytest.approx(1e-12, rel=0.01)
    assert sizing.ber_for_q(9.262) == pytest.approx(1e-20, rel=0.02)
    with pytest.raises(ValueError):
        sizing.q_for_ber(0.7)


# First cut from a real table

def test_first_cut_holds_the_ctle_budget():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the sweep can't run")
    folder = SCRATCH / "tt"
    devices.sweep("nmos_lvt", "tt", folder, SCRATCH)
    result = sizing.first_cut(folder)

    assert result["power"] < 2.2e-3
    for stage in result["stages"]:
        assert stage.system.a_pk == pytest.approx(2.0)
        assert stage.i_d * stage.circuit.r_l == pytest.approx(0.15, rel=1e-3)
        assert 2 * stage.i_d / stage.g_m == pytest.approx(0.15, rel=0.01)
        assert stage.system.w_bw >= 2 * math.pi * 16e9
        assert stage.tail_vds >= 0.1
    assert result["slicer"].dac_reach > 0.15
