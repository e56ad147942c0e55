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

The pads carry 150 fF and 50 ohm per pin to a centre tap that is decoupled by 1 pF and has no
DC path, so the input common mode is the transmitter's (0.45 V). A transmission gate across
the pads shorts them for offset calibration while cal_short is high. Stage 1 is a
source-degenerated slvt pair with a zero near 2 GHz and gives most of the boost. Stage 2 adds
gain, a zero near 10 GHz and a shelf between 300 and 500 MHz for the channel's long tail. Both
tails are mirrored by bias_gen from the 20 uA reference (vbn1, vbn2), so the stage currents do
not follow the load resistors.

The figures come from the front-end testbench, ``benches/frontend.sp``, on the schematic. Each
column is one run of ``signoff sim signoff/moori.toml frontend --corner NAME`` at that corner.
The bench drives the pads straight from the transmitter (0.5 Vppd open circuit behind 50 ohm
per side, 150 fF per pin, common mode 0.45 V), with no channel. Gains are taken from the pad
differential to the slicer input, so the channel does not enter them. The second stage drives
the four slicers with their DACs at code 0, and the clock buffer drives the slicer clocks. Both
bench clocks are held low, so every slicer rests in reset.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss 0 C
     - ss 105 C
     - ff 0 C
   * - DC gain at 1 MHz
     - 1.26
     - 1.37
     - 1.17
     - 1.21
   * - peak gain (frequency)
     - 4.54 (12.9 GHz)
     - 5.62 (11.0 GHz)
     - 4.16 (10.5 GHz)
     - 4.01 (15.8 GHz)
   * - stage 1 DC / peak gain
     - 0.93 / 2.26
     - 0.96 / 2.55
     - 0.91 / 2.19
     - 0.91 / 2.10
   * - stage 2 DC / peak gain
     - 1.35 / 2.17
     - 1.42 / 2.40
     - 1.29 / 2.04
     - 1.33 / 2.07
   * - slicer input common mode
     - 0.575 V
     - 0.531 V
     - 0.522 V
     - 0.625 V
   * - load drop, stage 1 / 2
     - 124 / 125 mV
     - 135 / 134 mV
     - 147 / 143 mV
     - 106 / 110 mV
   * - pair VDS, stage 1 / 2
     - 329 / 281 mV
     - 304 / 303 mV
     - 262 / 279 mV
     - 378 / 275 mV
   * - pair VDS less VDSAT, stage 1 / 2
     - 247 / 192 mV
     - 224 / 215 mV
     - 163 / 172 mV
     - 303 / 193 mV
   * - tail VDS, stage 1 / 2
     - 247 / 293 mV
     - 226 / 229 mV
     - 256 / 243 mV
     - 251 / 350 mV
   * - tail VDS less VDSAT, stage 1 / 2
     - 154 / 174 mV
     - 133 / 108 mV
     - 142 / 99 mV
     - 166 / 242 mV
   * - V* = 2 I_D/g_m of the pair, stage 1 / 2
     - 79 / 90 mV
     - 76 / 88 mV
     - 99 / 111 mV
     - 71 / 81 mV
   * - supply current, stage 1 / 2
     - 654 / 849 uA
     - 592 / 756 uA
     - 645 / 805 uA
     - 699 / 928 uA
   * - noise at the slicer input, 10 MHz to 100 GHz
     - 2.11 mV rms
     - 2.28 mV rms
     - 2.32 mV rms
     - 1.88 mV rms
   * - calibration short
     - 27 ohm
     - 40 ohm
     - 42 ohm
     - 18 ohm

At 0.665 V each input device must keep a VDS of at least 150 mV and each tail device at least
100 mV, and each load may drop at most 150 mV. The table gives the worse device of each pair and tail,
and VDSAT is the model's own vdssat operating-point value. Every corner above meets the rules.
The tightest are stage 1's load drop of 147 mV and stage 2's tail, 99 mV above its VDSAT, both
at ss 105 C.

The noise comes from ``.noise`` and includes the transmitter's 50 ohm resistors. It is about
twice the 1 mV rms that the model assumes, so the model's error-rate estimate is optimistic.

With cal_short high and the transmitter idle at zero differential, its common mode driven, the
differential left at the slicer inputs (``idle_residual_mv``) is under 1e-7 mV at every corner.
That is below the simulator's 1 uV tolerance, so it reads as zero. No mismatch is drawn in the
front end and the circuit is symmetric, so the figure shows that the short and the idle close
the input, not how well a real part matches. The short's resistance is taken from the pad
divider at 1 MHz with and without it.

Crossed corners
~~~~~~~~~~~~~~~

The signoff corners pair the slow process with high resistors and the fast one with low. The
specification's ranges also allow the crossings below, which we ran once outside signoff with
the same deck and the corner lines of its header changed (``signoff sim --at`` refuses
``res_scale`` for a deck whose cells alone use it). These runs are not kept in the project.

.. list-table::
   :header-rows: 1

   * - figure
     - ss 0 C 0.665 V, R -20 %, C -10 %
     - ff 105 C 0.665 V, R +20 %, C +10 %
     - ff 0 C 0.735 V, R +20 %, C +10 %
     - ss 105 C 0.665 V, R -20 %, C -10 %
   * - load drop, stage 1 / 2
     - 90 / 91 mV
     - 165 / 159 mV
     - 159 / 161 mV
     - 98 / 97 mV
   * - pair VDS, stage 1 / 2
     - 348 / 301 mV
     - 217 / 251 mV
     - 326 / 276 mV
     - 310 / 277 mV
   * - tail VDS, stage 1 / 2
     - 227 / 273 mV
     - 283 / 255 mV
     - 250 / 298 mV
     - 257 / 291 mV
   * - peak gain, stage 1 / 2
     - 1.79 / 1.67
     - 2.44 / 2.38
     - 2.96 / 2.95
     - 1.54 / 1.42
   * - peak gain of the front end
     - 2.81
     - 5.31
     - 7.80
     - 2.08
   * - noise at the slicer input
     - 1.57 mV rms
     - 2.65 mV rms
     - 2.75 mV rms
     - 1.64 mV rms

With the resistors 20 % high at ff, both loads drop more than 150 mV, because the mirrored tail
currents stay put while the resistors grow. With them 20 % low at ss, the stages peak at 1.4
to 1.8, under the gain budget of 2 a stage. The pair and tail VDS hold at every crossing. Both
misses are open, and the CTLE is unchanged.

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
