"""Bench channel: loss, pulse response against the target, bad inputs and the FFT code."""

import math
import tempfile
from pathlib import Path

import numpy as np
import pytest

from moori import channel, spice

CASES = Path(__file__).parent / "cases" / "channel"
RUNS = Path(__file__).parents[1] / "build" / "scratch_channel" / "tests"

# Ladder against target, at every UI from 2 before the cursor to 30 after it
PULSE_TOLERANCE = 0.005


@pytest.fixture
def run_folder(request):
    RUNS.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=request.node.name + "_", dir=RUNS))


@pytest.fixture(scope="module")
def netlist():
    RUNS.mkdir(parents=True, exist_ok=True)
    out = Path(tempfile.mkdtemp(prefix="netlist_", dir=RUNS))
    channel.main(["--out", str(out)])
    return out / "channel.sp"


def test_target_loss():
    assert channel.loss_db(channel.target_s21(channel.F_REF))[0] == pytest.approx(14.0, abs=0.01)


def test_ladder_loss_at_8ghz(netlist, run_folder):
    _, _, figures = channel.ladder_ac(netlist, run_folder, points=81)
    assert figures["loss_8g_ladder_db"] == pytest.approx(14.0, abs=0.3)


def test_ladder_structure(netlist):
    lines = [line for line in netlist.read_text().splitlines() if line.strip() and line[0] != "*"]
    assert not any("scale" in line for line in lines)
    tlines = [line for line in lines if line.startswith("T")]
    assert len(tlines) == 2 and all("z0=50" in line and "rel=10" in line for line in tlines)
    assert {line[0].upper() for line in lines} <= set("RLCT.")

    # a section's LC delay must stay far below one UI
    e = channel.ladder_elements()
    assert math.sqrt(e["series"]["l"] * e["shunt"]["c"]) < 0.1 * channel.UI
    assert 10 <= e["sections"] < 100


def test_pulse_matches_target(netlist, run_folder):
    t, v = channel.target_pulse()
    peak, k, target = channel.cursor_samples(t, v)
    tl, vl, _ = channel.ladder_pulse(netlist, run_folder)
    peak_ladder, _, ladder = channel.cursor_samples(tl, vl)

    cursor = target[k == 0][0]
    assert cursor > 0.05
    assert abs(peak_ladder - peak) < 2e-12
    worst = np.max(np.abs(ladder - target))
    assert worst < PULSE_TOLERANCE * cursor, f"worst UI off by {worst / cursor:.2%} of the cursor"


def test_missing_netlist(run_folder):
    with pytest.raises(channel.ChannelError, match="missing"):
        channel.ladder_ac(run_folder / "channel.sp", run_folder)


def test_wrong_subckt_line(run_folder):
    with pytest.raises(channel.ChannelError, match="subckt channel inp inn outp outn"):
        channel.ladder_pulse(CASES / "no_subckt.sp", run_folder)


def test_truncated_netlist(run_folder):
    with pytest.raises(channel.ChannelError, match="cut short"):
        channel.ladder_ac(CASES / "truncated.sp", run_folder)


def test_unreadable_element(run_folder):
    with pytest.raises(spice.SimulationError):
        channel.ladder_ac(CASES / "bad_element.sp", run_folder, points=5)


def test_garbled_waveform():
    with pytest.raises(spice.SimulationError, match="garbled"):
        spice.read_wrdata(CASES / "garbled_wave.txt", ["v"])


def test_short_record():
    t = np.arange(100) * 1e-12
    with pytest.raises(channel.ChannelError):
        channel.cursor_samples(t, np.exp(-((t - 50e-12) / 10e-12) ** 2))


# Known answers for the FFT code

def _ramp_response(t, tau):
    t = np.maximum(t, 0)
    return t - tau * (1 - np.exp(-t / tau))


def test_fft_rc_lowpass():
    tau = 30e-12
    edge = 20e-12
    amplitude = 0.25
    t, v = channel.pulse_response(lambda f: 1 / (1 + 2j * math.pi * f * tau), amplitude, edge=edge)
    w = channel.UI
    exact = amplitude / edge * (_ramp_response(t, tau) - _ramp_response(t - edge, tau)
                                - _ramp_response(t - w, tau) + _ramp_response(t - w - edge, tau))
    window = t < 1e-9
    assert np.max(np.abs(v[window] - exact[window])) < 1e-3 * amplitude


def test_fft_pure_delay():
    delay = 1e-9
    edge = 20e-12
    t, v = channel.pulse_response(lambda f: np.exp(-2j * math.pi * f * delay), 1.0, edge=edge)

    # flat top from delay + edge to delay + UI, zero before delay, half height on the edges
    flat = (t > delay + edge + 2e-12) & (t < delay + channel.UI - 2e-12)
    quiet = (t < delay - 2e-12) | (t > delay + channel.UI + edge + 2e-12)
    assert np.all(np.abs(v[flat] - 1.0) < 0.01)
    assert np.all(np.abs(v[quiet]) < 0.01)
    assert np.interp(delay + edge / 2, t, v) == pytest.approx(0.5, abs=0.01)
    assert np.sum(v) * (t[1] - t[0]) == pytest.approx(channel.UI, rel=1e-3)
