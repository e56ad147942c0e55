Moori datasheet
===============

Moori receives 16 Gb/s NRZ through a lossy channel and hands 8 bits at 2 GHz to logic. This
sheet gives the receiver's figures and the block figures behind them. Every figure is from
ngspice on the schematic (ASAP7 models, junction areas on every device, 0.15 fF of wire on
every net) unless it says otherwise. Lane figures come from the lane bench in
``signoff run signoff/moori.toml`` and are in the README's results table. Block figures come from the block runs made while each
block was designed, which are not kept in the project, and will move into the project's own
benches (slicer, offset, model) as those are built.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temperature (C)
     - resistors
     - capacitors
   * - tt
     - tt
     - 0.70
     - 25
     - nominal
     - nominal
   * - ss
     - ss
     - 0.665
     - 0 and 105
     - +20 %
     - +10 %
   * - ff
     - ff
     - 0.735
     - 0
     - -20 %
     - -10 %

Interface
---------

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - padp, padn
     - in
     - line input, DC coupled, common mode 0.45 V from the transmitter
   * - ckp, ckn
     - in
     - 8 GHz rail-to-rail differential clock
   * - iref
     - in
     - 20 uA reference current into the pin
   * - rstb
     - in
     - divider reset, active low, synchronous to ck (the clock must run while it is low)
   * - cal_short
     - in
     - shorts padp to padn for offset calibration
   * - cpe0..6, cme0..6, cpo0..6, cmo0..6
     - in
     - DAC codes of the even +h1, even -h1, odd +h1 and odd -h1 slicers, two's complement
   * - d0..d7
     - out
     - the word, d0 the earliest bit, changing together after a rising edge of ck2
   * - ck2
     - out
     - 2 GHz word clock

Channel
-------

The channel is the bench's own 25 cm stripline with a package at each end (0.4 nH and
0.12 pF), built by ``python -m moori.channel`` as a fitted 16-section RLGC ladder and a
lossless line. Its loss is 14.00 dB at 8 GHz between 50 ohm ports (13.999 dB from the
ladder's ngspice ``.ac``), its delay 1.62 ns. For a 0.25 V launched 1 UI pulse the far end
sees a cursor of 104 mV, h1 of 45 mV and h2 of 20 mV (``moori.channel --report``).

.. image:: channel_loss.png

Front end
---------

.. list-table::
   :header-rows: 1

   * - figure (tt)
     - stage 1
     - stage 2
   * - input / output common mode
     - 0.450 / 0.576 V
     - 0.576 / 0.575 V
   * - DC gain
     - 0.93
     - 1.35
   * - peak gain (frequency)
     - 2.27 (10.6 GHz)
     - 2.17 (25 GHz)
   * - V* = 2 I_D/g_m of the pair
     - 79 mV
     - 90 mV
   * - supply current
     - 654 uA
     - 849 uA

The pair of stages peaks at 4.5 (12.6 GHz) over a DC gain of 1.26. Headroom at ss 105 C: load
drop 147 and 143 mV, pair VDS 262 and 279 mV, tail VDS 256 and 243 mV. The calibration short
is about 27 ohm at tt and 42 ohm at ss 105 C. Noise at the slicer input is 2.1 mV rms
(10 MHz to 100 GHz, ``.noise`` at tt), twice the 1 mV that the model will assume.

Slicer and DAC
--------------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss 0 C
     - ss 105 C
     - ff 0 C
   * - resolve time at 20 mV
     - 27.0 ps
     - 32.9 ps
     - 36.0 ps
     - not run
   * - resolve time at 10 mV
     - 28.7 ps
     - 35.1 ps
     - 38.5 ps
     - not run
   * - DAC step (codes -32 to +31)
     - 2.15 mV
     - 2.35 mV
     - 3.23 mV
     - 1.73 mV
   * - DAC reach (codes -64 / +63)
     - -156 / +153 mV
     - -183 / +179 mV
     - -266 / +260 mV
     - -119 / +116 mV

The step is over the 3 mV limit at ss 105 C and the reach under 150 mV at ff 0 C, because the
DAC's unit current does not track the slicer's gm yet (review finding R2).

Clocking and demux
------------------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss 0 C
     - ss 105 C
     - ff 0 C
   * - clock buffer insertion delay, ckp to ck
     - 13.2 ps
     - 14.8 ps
     - 15.6 ps
     - 11.7 ps
   * - select latch, selected input to q
     - 8.5 ps
     - 10.3 ps
     - 10.0 ps
     - 7.3 ps
   * - ck2 rising to d[7:0], min / max
     - 20.7 / 23.7 ps
     - 27.3 / 33.6 ps
     - 29.1 / 38.4 ps
     - 15.7 / 16.9 ps

The ck2-to-d delays are what the logic's capture must be constrained with (review case S1).
