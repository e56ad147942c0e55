"""The front-end deck's PRBS7 transmitter, run on resistors against moori.prbs."""

import re

import numpy as np
import pytest

from moori import prbs, spice
from conftest import ROOT

DECK = ROOT / "benches" / "frontend.sp"
UI = 62.5e-12
EDGE = 20e-12
LEVEL = 0.125


def source_block(text):
    """The control lines that build the transmitter's points, as the deck has them."""
    match = re.search(r"^setplot const\n(.*?)^\* PRBS7 with the calibration short open", text,
                      re.S | re.M)
    if not match:
        raise spice.SimulationError("the deck has no PRBS7 source block")
    return "setplot const\n" + match.group(1)


def run_sources(block, folder, points="prbs"):
    deck = f"""transmitter points on resistors
Vtxcm txcm 0 0.45
Vtxp txsp txcm pwl(0 0 1 0)
Vtxn txsn txcm pwl(0 0 1 0)
Rtxp txsp padp 50
Rtxn txsn padn 50
Rtermp padp txcm 50
Rtermn padn txcm 50
.control
{block}
let bits_weighted = 0
let k = 0
while k < length(bits)
  let bits_weighted = bits_weighted + (k + 1)*bits[k]
  let k = k + 1
end
let bits_count = length(bits)
let window_ui = (window_stop - window_start)/ui
let lead_ui = window_start/ui
print bits_weighted bits_count window_ui lead_ui
alter @vtxp[pwl] = const.{points}_p
alter @vtxn[pwl] = const.{points}_n
tran 1p $&const.window_stop
let pad = v(padp) - v(padn)
meas tran pad_mean avg pad from=$&const.window_start to=$&const.window_stop
meas tran pad_rms rms pad from=$&const.window_start to=$&const.window_stop
print pad_mean pad_rms
echo {spice.DONE_MARK}
.endc
.end
"""
    figures, _ = spice.run(deck, folder, "sources")
    return figures


def expected_pad(bits, lead):
    """Mean and rms of the pad differential over the window, from the same points sampled finely."""
    levels = LEVEL * (2.0 * bits - 1.0)
    times, values = [0.0], [levels[0]]
    for k in range(1, len(bits)):
        times += [k * UI, k * UI + EDGE]
        values += [levels[k - 1], levels[k]]
    t = np.linspace(lead * UI, len(bits) * UI, 400001)
    wave = np.interp(t, times, values)
    return wave.mean(), np.sqrt((wave ** 2).mean())


def test_the_deck_sends_prbs7_over_one_whole_period(tmp_path):
    figures = run_sources(source_block(DECK.read_text()), tmp_path)
    count = int(figures["bits_count"])
    lead = int(round(figures["lead_ui"]))
    bits = prbs.prbs7(count)
    assert figures["window_ui"] == pytest.approx(127)
    assert figures["bits_weighted"] == pytest.approx(float(np.sum(np.arange(1, count + 1) * bits)))
    mean, rms = expected_pad(bits, lead)
    # One more one than zeros in a period, so the mean is a 127th of the level with its sign.
    assert mean == pytest.approx(LEVEL / 127, rel=0.01)
    assert figures["pad_mean"] == pytest.approx(mean, rel=5e-3)
    assert figures["pad_rms"] == pytest.approx(rms, rel=1e-3)


def test_static_logic_zero_puts_padn_above_padp(tmp_path):
    figures = run_sources(source_block(DECK.read_text()), tmp_path, "zero")
    assert figures["pad_mean"] == pytest.approx(-LEVEL, rel=1e-6)
    assert figures["pad_rms"] == pytest.approx(LEVEL, rel=1e-6)


def test_a_half_period_window_reads_another_mean(tmp_path):
    block = source_block(DECK.read_text()).replace("let count = lead + 127", "let count = lead + 64")
    figures = run_sources(block, tmp_path)
    assert figures["window_ui"] == pytest.approx(64)
    assert abs(figures["pad_mean"] - LEVEL / 127) > 1e-3


def test_a_deck_without_the_block_fails():
    with pytest.raises(spice.SimulationError, match="PRBS7"):
        source_block(DECK.read_text().replace("* PRBS7 with the calibration short open", "*"))


def test_a_garbled_block_fails(tmp_path):
    block = source_block(DECK.read_text()).replace("let prbs_n = -prbs_p", "let prbs_n = -prbs_q")
    with pytest.raises(spice.SimulationError):
        run_sources(block, tmp_path)
