import numpy as np
import pytest

from moori import lane

UI = lane.UI


def _pulse(h, t):
    """A pulse with taps h[k] at k UI after a cursor at 1 ns, linear between taps."""
    taps_t = 1e-9 + UI * np.arange(-2, len(h) - 2)
    return np.interp(t, taps_t, h, left=0, right=0)


def test_sampling_phase_finds_cursor_and_h1():
    t = np.arange(0, 3e-9, 0.5e-12)
    h = [0.0, 0.005, 0.100, 0.040, 0.010, 0.0, 0.0]
    offset, h0, h1, inner = lane.sampling_phase(t, _pulse(h, t))
    assert offset == pytest.approx(1e-9, abs=1e-12)
    assert h0 == pytest.approx(0.100, abs=1e-4)
    assert h1 == pytest.approx(0.040, abs=1e-4)
    # h1 is cancelled by the tap; the rest (0.005 + 0.010) is not
    assert inner == pytest.approx(0.085, abs=1e-4)


def test_sampling_phase_of_inverted_pulse_has_no_eye():
    t = np.arange(0, 3e-9, 0.5e-12)
    h = [0.0, 0.005, 0.100, 0.040, 0.010, 0.0, 0.0]
    _, h0, _, inner = lane.sampling_phase(t, -_pulse(h, t))
    assert inner < 0


def test_split_cells_writes_each_subcircuit(tmp_path):
    text = ".subckt a x y\nR1 x y 1\n.ends a\n* between\n.SUBCKT b p q\nC1 p q 1f\n.ends\n"
    folder = lane.split_cells(text, tmp_path)
    assert (folder / "a.sp").read_text().startswith(".subckt a x y")
    assert "C1 p q 1f" in (folder / "b.sp").read_text()
    assert "between" not in (folder / "a.sp").read_text()


def test_first_fall_delay_skips_start_glitch():
    t = np.arange(0, 4e-9, 1e-12)
    t0, delay = 100e-12, 1.6e-9
    fall = t0 + 7 * UI + lane.TX_EDGE / 2 + delay
    pad = np.where(t < 1.5e-9, 0.0, 0.1)
    pad[(t > 5e-12) & (t < 8e-12)] = -0.001        # a glitch of the zero start
    pad = np.where(t > fall, -0.1, pad)
    assert lane.first_fall_delay(t, pad, t0) == pytest.approx(delay, abs=1.5e-12)
    assert lane.first_fall_delay(t, pad, t0 + UI) == pytest.approx(delay - UI, abs=1.5e-12)


def test_first_fall_delay_needs_data():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(lane.measure.MeasurementError):
        lane.first_fall_delay(t, np.zeros_like(t), 0.0)
