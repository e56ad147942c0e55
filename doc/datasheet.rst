Moori datasheet
===============

Moori receives 16 Gb/s NRZ through a lossy channel, hands 8 bits at 2 GHz to its logic and
trains its own slicer offsets and h1 thresholds. This sheet gives the receiver's figures and
the block figures behind them. Every figure says where it comes from: the schematic (ngspice on
the ASAP7 models, junction areas on every device, 0.15 fF of wire on every net), the model
(``moori.model`` fed by block runs of the same corner), the RTL (``rx_logic`` in Icarus) or the
routed logic. Block figures come from the project's own benches, each named beside its table,
run as ``signoff sim signoff/moori.toml BENCH --corner C`` and again by ``signoff run`` in CI.

Results
-------

The table holds every row that sign-off judges, the specification's rows first and then our
own from ``dac_step`` on. Each figure is the worst over the row's corners in the clean-clone
sign-off run that its row names. Stretch rows are printed and gate nothing. A row marked unmet
stays in the table with its figure, and its reason stands in ``signoff/pending``. The six
``flow_`` rows are measured on the routed logic and are given under Logic layout.

The table below is from the clean-clone sign-off run of commit e64b84c (``bash .ci/run`` with an
empty HOME), which ended SIGNOFF PASS with every row met and the five faults caught. Sections
that cite an earlier run name it.

The lane now compares 144 bits of PRBS7 at each corner (136 with doubled wire), so the
PRBS rows show that the trained lane closes, not a low error rate. The error-rate estimate is
the model's, with 1 mV rms noise and 1 ps rms jitter.

.. include:: results_table.rst

The table is generated from the run's report and the rows of ``signoff/moori.toml`` and its
limits file, so it is never edited by hand:

.. code-block:: sh

   build/venv/bin/python benches/datasheet_table.py build/signoff/moori/report.json \
       --run "the sign-off run of commit 2976598"

Lane
----

Each corner's lane bench first runs its own block runs (the pulse response, the phase table of
both interpolators at every code, each slicer's offset and DAC step with the seed-1 mismatch
draw, and the apertures of the edge slicer and of one data slicer), feeds them to the model and
trains ``rx_logic`` on the model in Icarus with its clock recovery running. The bench's
quadrature clocks sit at one fixed phase (``CLOCK_PHASE``, 40 ps after the transmitter's bit 0),
and nothing in the bench moves them. The loop's code over the words after training, averaged
over whole limit cycles (``pi_code_mean``), is rounded to ``pi_code``. The transistor lane then
carries 160 UI of PRBS7 through the transmitter, channel, pads and ``rx_slice`` with both
interpolators' lines at that code (the edge at code + 16), the trained DAC codes of all five
slicers, each line decoded as ``rx_logic`` drives it, and the same draw. The channel's
lossless bulk delay (24 UI, a whole number of clock and word periods) is left out of the lane
and its pulse run, because the pulse response with and without it agrees within 0.21 mV at
every tap at every corner (``make bulk-delay``). The lane compares the bits of every word that
leaves the demux more than 16 UI after the data reaches the pads, 144 bits at each corner and
136 with doubled wire.

The eye is read on the lane's slicer input, conditioned on the previous bit, once for each phase.
The lane records ck and ckb at the slicers and samples every bit at its own phase's effective
instant, the rising edge of its clock plus the data slicer's aperture, so a skew or duty-cycle
error between the phases shows up in that phase's eye. The ``eye_height`` and ``eye_width``
rows read the worse phase, and both phases are printed. The eye width holds each slicer's
threshold where its trained code puts it by the block runs' offset and step.

A slicer decides a few ps after its clock crosses mid-rail. Its aperture is the time after that
crossing at which a 6.7 mV/ps ramp through its threshold flips its decision, the mean of a
rising and a falling ramp, found by bisection in one ngspice run that holds the edge slicer on
cke (at its trim) and a data slicer on ck (at its expected code), each with its clock buffer
and real load (``moori/aperture.py``). The model adds the apertures to its sampling instants,
so the loop trained on it locks where the edge slicer's decisions balance.

The phase table's sweep reads each code right after a step, and such a code lands 0.5 to
1.3 ps later than the same code held, by an amount that changes from code to code. So once the
loop has locked on the model, the lane runs the table's deck again with both interpolators
held at that code, moves each table so that it reads the held delay there, and trains again.
The loop trains with the chip's path and line delays, as in the logic bench. A bang-bang loop
never rests on one code, so the lane holds ck at the loop's rounded mean code and steps the
edge interpolator through the codes of the loop's limit cycle, lowest first, each for the
share of words that the loop spent at it. It prints the share of the edge votes in that
window that read the later bit (``edge_late_share``, our row ``edge_votes`` asks 0.3 to 0.7),
and the crossings' mean time after cke's mid-rail crossing at the lane's own code
(``crossing_offset_ps``, our ``crossing_offset`` row, kept as it was at ±5.95 ps) and after the
effective edge instant (``crossing_after_aperture_ps``). The figures below come from the lane
benches of the clean-clone sign-off run of commit 4d10a17 (schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - loop's mean code (lane at)
     - apertures, edge / data (ps)
     - crossing after cke / after the effective instant (ps)
     - late edge votes, codes played
     - errors / bits
     - eye height (mVppd)
     - eye width (UI)
     - latency (UI)
     - lane CPU (s)
   * - tt
     - 49.66 (50)
     - 6.92 / 6.82
     - 6.37 / -0.55
     - 13 of 26 (0.50), 10 codes
     - 0 / 144
     - 245.8
     - 0.950
     - 13.75
     - 606
   * - ss (105 C)
     - 3.72 (4)
     - 10.04 / 9.83
     - 9.54 / -0.50
     - 16 of 35 (0.46), 8 codes
     - 0 / 144
     - 252.3
     - 0.917
     - 13.90
     - 625
   * - ss (0 C)
     - 5.91 (6)
     - 9.44 / 9.41
     - 9.16 / -0.28
     - 16 of 35 (0.46), 8 codes
     - 0 / 144
     - 309.8
     - 0.896
     - 13.83
     - 621
   * - ff (0 C)
     - 59.52 (60)
     - 4.76 / 4.78
     - 4.04 / -0.73
     - 14 of 26 (0.54), 8 codes
     - 0 / 144
     - 184.9
     - 0.940
     - 13.68
     - 643
   * - ss, doubled wire
     - 59.16 (59)
     - 11.26 / 11.07
     - 11.82 / +0.56
     - 14 of 35 (0.40), 9 codes
     - 0 / 136
     - 251.9
     - 0.907
     - 13.99
     - 629

The held code moved the tables by -0.50 to -1.33 ps (data) and -0.63 to -1.32 ps (edge). The
edge votes balance at every corner, with the crossings within 0.73 ps of the effective edge
instant, so the model's lock point and the transistors' agree to well under a code. The
crossing row reads about one edge aperture and is met at ff alone, so it stands in
``signoff/pending``. Every lane carries its 144 bits without error at every corner.

Energy of ``rx_slice`` at tt is 0.133 pJ/bit (0.158 pJ/bit at ff). ``rx_logic`` is not included,
and its power is estimated at 6.22 mW at tt (see Logic layout). The slice holds 1,113 transistors
(1,630 before the control decode moved into ``rx_logic``), and a lane costs 606 to 643 CPU s a corner,
of which 299 to 320 s is the transient and 296 to 319 s the block runs (phase table 155 to
164 s, held code 26 to 32 s, DAC runs 54 to 73 s, apertures 24 to 41 s, threshold check 13 to
20 s, pulse 12 to 14 s), and 8 to 10 s for both trainings. The phase table still
starts from ten settling periods, because no operating point of its deck converged and five
periods moved codes 0 and 16 by 0.31 and 0.40 ps at ss 0 C against the 0.1 ps allowed (design
notes).

``latency_ui`` runs from the pad crossing of a byte's first bit to the falling edge of ck2_logic
at which ``rx_logic`` captures it. ``launch_latency_ui``, to the ck2 edge at which the demux
launches the word, is printed beside it and is about 2 UI shorter. Our ``latency_margin`` row
allows at most 15 UI at every corner, 1 UI inside the specification's limit.

After training, the lane checks the model's thresholds on transistors. Each slicer's threshold
is bisected at its trained code with the seed-1 draw at the front end's common mode, to 0.8 mV,
starting from the model's threshold as the guess. ``threshold_error_mv`` is the largest
difference from the model, and the signed difference of each slicer and its threshold are
printed as well (``threshold_error_pe_mv``, ``threshold_pe_mv`` and so on). Our
``threshold_agreement`` row allows at most 3 mV at every corner. The model places each slicer's
threshold on a straight line, with the block runs' offset at code 0 and their mean step over
codes -32 to 31. On transistors the trained codes sit up to 2.66 mV off that line (ss 0 C in
the table below), so the row has about 0.3 mV to spare. The check costs 22 to 28 CPU s a corner
(``threshold_cpu_s``).

.. list-table::
   :header-rows: 1

   * - figure (lane bench in the clean-clone sign-off run of commit ea652f3)
     - source
     - tt
     - ss 0 C
     - ss 105 C
     - ff 0 C
   * - PRBS7 errors / bits compared
     - schematic
     - 0 / 144
     - 0 / 144
     - 0 / 144
     - 0 / 144
   * - conditional eye height at the slicer input, even / odd phase
     - schematic
     - 246.6 / 244.6 mVppd
     - 309.4 / 309.7 mVppd
     - 251.8 / 251.9 mVppd
     - 184.6 / 185.4 mVppd
   * - eye width there at the trained thresholds, even / odd phase
     - schematic
     - 0.960 / 0.958 UI
     - 0.902 / 0.892 UI
     - 0.917 / 0.920 UI
     - 0.953 / 0.969 UI
   * - latency, pad to the capture edge (ck2_logic falling) / to the launch edge (ck2 rising)
     - schematic
     - 13.82 / 11.83 UI
     - 13.95 / 11.94 UI
     - 14.01 / 11.99 UI
     - 13.71 / 11.73 UI
   * - ckb skew against ck in the lane / ckb insertion delay, ckn pin to slicers
     - schematic
     - 0.02 / 15.0 ps
     - 0.01 / 17.4 ps
     - 0.01 / 18.5 ps
     - 0.01 / 12.9 ps
   * - largest threshold error, transistors against the model
     - schematic against model
     - 1.90 mV
     - 2.66 mV
     - 1.52 mV
     - 1.90 mV
   * - model eye height, and its error against the lane
     - model
     - 242.4 mVppd, 0.9 %
     - 297.5 mVppd, 3.9 %
     - 246.1 mVppd, 2.3 %
     - 183.3 mVppd, 0.7 %
   * - trained codes pe / me / po / mo
     - RTL on the model
     - 2 / 6 / 7 / -10
     - 0 / 7 / 7 / -8
     - 3 / 4 / 8 / -12
     - 3 / 6 / 8 / -11
   * - lane bench CPU
     -
     - 640 s
     - 626 s
     - 619 s
     - 652 s

The worse phase sets the eye rows: 244.6 mVppd and 0.958 UI at tt, 309.4 mVppd and 0.892 UI at
ss 0 C, 251.8 mVppd and 0.917 UI at ss 105 C, and 184.6 mVppd and 0.953 UI at ff. The clocks
of the two phases stay within 0.03 ps of each other in the lane, so the phases' eyes differ by
little at nominal duty cycle.

With every wire load doubled (ss 105 C, wire_ff 0.30, same run) the lane makes no error in
136 bits, with an eye of 251.6 mVppd and 0.916 UI (worse phases), a latency of 14.13 UI to the
capture edge and 12.05 UI to the launch, and a threshold error of 1.90 mV.

The eyes below are drawn from the transistor lane's own slicer-input waveforms (schematic), each
from one run of the lane bench. The tt plot is from ``make lane`` at commit ab68519. The ss 105 C
plot is from ``make lane CORNER=ss`` at commit 2976598. Both come from the lane as it was before
the isolating switches, ck2_logic and the per-phase eye, on a run of 208 UI. The switches cost
the eye under 1 % (see Front end), so the plots still show its shape.

.. list-table::
   :header-rows: 1

   * - tt, 25 C (``make lane``)
     - ss, 105 C (``make lane CORNER=ss``)
   * - .. image:: lane_eye_tt.png
          :width: 100%
     - .. image:: lane_eye_ss.png
          :width: 100%

A lane run at tt (``signoff sim signoff/moori.toml lane --corner tt``, on a loaded machine)
costs 578.3 CPU s, against 758.7 s before the DAC block runs were cut and the lane shortened to
184 UI. The DAC block runs now start each slicer's bisection at a guessed threshold (code 0 at
the draw's dvt_n - dvt_p, the outer codes 2.6 mV a code away) and take one deck a code. The
transistor lane is still most of the cost, and the lane stays above its goal of 300 CPU s a
corner, which stands open in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - part of the lane bench at tt
     - before (CPU s)
     - now (CPU s)
   * - pulse response run
     - 17.8
     - 17.1
   * - clock run
     - 11.2
     - 10.2
   * - DAC block runs
     - 207.9 (36 decks)
     - 63.0 (12 decks)
   * - model
     - 0.2
     - 0.1
   * - training in Icarus
     - 16.9
     - 11.5
   * - transistor lane
     - 525.4 (208 UI)
     - 490.9 (184 UI)
   * - reading the waveforms
     - 0.3
     - 0.2

The parts were timed on the same loaded machine and do not add up exactly to the whole
bench's figures. The threshold check on transistors is not among them. In the clean-clone
sign-off run of commit ea652f3, with the check, the lane cost 552 to 627 CPU s a corner.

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
     - 105
     - +20 %
     - +10 %
   * - ss_cold
     - ss
     - 0.665
     - 0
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
   * - ckip, ckin, ckqp, ckqn
     - in
     - 8 GHz rail-to-rail differential clocks in quadrature (I and Q, Q 31.25 ps behind I), into
       both phase interpolators
   * - iref
     - in
     - 20 uA reference current into the pin
   * - rstb
     - in
     - divider reset, active low, synchronous to ck (the clock must run while it is low)
   * - cal_short
     - in
     - opens the series switches between the pads and the CTLE and ties both CTLE inputs to the
       termination's centre tap, for offset calibration
   * - ds0, ds0b, ds1, ds1b, dt1..dt16, dt1b..dt16b
     - in
     - data phase interpolator's quadrant selects and thermometer lines with their
       complements, static levels decoded by ``rx_logic``
   * - es0, es0b, es1, es1b, et1..et16, et1b..et16b
     - in
     - edge phase interpolator's lines, set for the data code plus 16
   * - cpe_p0..6, cpe_n0..5 (and cme, cpo, cmo)
     - in
     - unit enables of the even +h1, even -h1, odd +h1 and odd -h1 slicers' DACs, binary
       weighted; a negative code lights the p side with its magnitude (p6 alone for -64), a
       positive code the n side, zero neither
   * - ced_p0..6, ced_n0..5
     - in
     - unit enables of the edge slicer's DAC, its trim alone
   * - d0..d7
     - out
     - the word, d0 the earliest bit, changing together 140 to 158 ps after a rising edge of
       ck2_logic
   * - e0..e3
     - out
     - edge samples, e[k] taken between d[2k] and d[2k+1] of the same word, changing with d
   * - ck2_logic
     - out
     - 2 GHz clock for ``rx_logic``'s ck2 port, falling 2 UI after the demux launches a word. It
       must drive one small buffer placed next to the slice (see Clocking and demux).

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
DC path, so the input common mode is the transmitter's (0.45 V). Each pad reaches stage 1
through a series transmission gate of 96 nmos and 192 pmos slvt fins, which is on while
cal_short is low. While cal_short is high these gates open and a smaller gate on each side
(16 nmos and 32 pmos slvt fins) ties that stage 1 input to the centre tap. The CTLE then keeps
the transmitter's common mode and sees no differential whatever the far end sends, and its
inputs never float. The line stays terminated throughout. The series gates are not smaller
because 48 and 96 fins raised the noise at the slicer input from 2.27 to 2.41 mV rms at tt.

Stage 1 is a source-degenerated slvt pair with a zero near 2 GHz and gives most of the boost.
Stage 2 adds gain, a zero near 10 GHz and a shelf between 300 and 500 MHz for the channel's long
tail. Both tails are mirrored by bias_gen from the 20 uA reference (vbn1, vbn2), so the stage
currents do not follow the load resistors.

The figures come from the front-end testbench, ``benches/frontend.sp``, on the schematic. Each
column is one run of ``signoff sim signoff/moori.toml frontend --corner NAME`` at that corner.
The bench drives the pads straight from the transmitter (0.5 Vppd open circuit behind 50 ohm
per side, 150 fF per pin, common mode 0.45 V), with no channel. Gains are taken from the pad
differential to the slicer input, so the channel does not enter them. The second stage drives
the four slicers, and the clock buffer drives the slicer clocks. Both bench clocks are held
low, so every slicer rests in reset. The DACs are left out of this bench because they hang on
the slicers' integration nodes, which the reset holds. With them in, gain, noise and bias moved
by under 1e-5 of their values at tt, and they took four fifths of the bench's CPU. A run now
costs 11 to 16 CPU s.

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
     - 4.51 (12.4 GHz)
     - 5.57 (10.6 GHz)
     - 4.12 (10.1 GHz)
     - 3.99 (15.3 GHz)
   * - stage 1 DC / peak gain
     - 0.93 / 2.26
     - 0.96 / 2.54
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
     - 2.27 mV rms
     - 2.50 mV rms
     - 2.51 mV rms
     - 1.99 mV rms
   * - series switch, on (``series_switch_ohm``)
     - 41 ohm
     - 56 ohm
     - 61 ohm
     - 29 ohm
   * - calibration short, CTLE input to centre tap (``short_switch_ohm``)
     - 246 ohm
     - 334 ohm
     - 369 ohm
     - 173 ohm
   * - residual with cal_short high, static logic 0 / PRBS7 mean, magnitude
       (``idle_static_mv`` / ``idle_prbs_mean_mv``)
     - 3.7e-5 / 2.4e-7 mV
     - 3.7e-5 / 2.2e-7 mV
     - 1.2e-2 / 7.8e-5 mV
     - 7.7e-7 / 2.7e-8 mV
   * - residual rms with cal_short high, PRBS7 (``idle_residual_rms_mv``)
     - 7.6e-5 mV
     - 8.5e-5 mV
     - 2.6e-2 mV
     - 1.5e-6 mV
   * - slicer input rms, PRBS7, cal_short high against low (``cal_leak_ratio``)
     - 3.6e-7
     - 3.5e-7
     - 1.1e-4
     - 8.5e-9
   * - bench CPU
     - 10.7 s
     - 16.3 s
     - 14.7 s
     - 15.7 s

At 0.665 V each input device must keep a VDS of at least 150 mV and each tail device at least
100 mV, and each load may drop at most 150 mV. The table gives the worse device of each pair and
tail, and VDSAT is the model's own vdssat operating-point value. Every corner above meets the
rules. The tightest are stage 1's load drop of 147 mV and stage 2's tail, 99 mV above its VDSAT,
both at ss 105 C.

The noise comes from ``.noise`` and includes the transmitter's 50 ohm resistors and the series
switches, which raise it by 0.11 to 0.22 mV rms. It is about twice the 1 mV rms that the model
assumes, so the model's error-rate estimate is optimistic.

Offset calibration must not depend on the far end, so the bench closes cal_short with the
transmitter at full swing, once at static logic 0 (an operating point) and once sending PRBS7
(a transient of 32 lead bits and one whole 127-bit period, 20 ps steps). ``idle_residual_mv``
is the larger magnitude of the static differential at the slicer inputs and of its mean over
the period, and must stay under 1 mV at every corner. The rms over the period and its ratio to
the rms with cal_short low for the same drive (``cal_leak_ratio``) are printed beside it. The
worst case is ss 105 C, where the open switches' leakage leaves 0.012 mV for a static 0. The
open switches couple almost nothing across in the schematic, and what reaches their shared gate
lines cancels between the two sides, so the leak figure is a lower bound until layout coupling
is known. The switch resistances are 1/gds of each pair at its operating point, the worse side.
The PRBS7 drive is a PWL source that the deck builds in its control language, and
``tests/test_frontend_deck.py`` checks its bits against ``moori.prbs``.

The row does catch a missing isolation. In a copy of rx_term with the series gates replaced by
wires, the bench read 135 mV static and 203 mV rms at tt (a leak ratio of 0.97). The former
rx_term, with its short across the pads, read 54.8 mV static and 116 mV rms there (0.55).

The switches cost the lane little. Against the sign-off run of commit 2976598, lane runs with
the new rx_term (``signoff sim signoff/moori.toml lane --corner NAME``, 0 errors in 160 bits
each) lost 0.1 to 0.6 % of eye height.

.. list-table::
   :header-rows: 1

   * - lane eye height (schematic), before / with the switches
     - tt
     - ss 0 C
     - ss 105 C
     - ff 0 C
   * - conditional eye height
     - 245.4 / 244.7 mVppd
     - 310.5 / 309.0 mVppd
     - 253.2 / 251.7 mVppd
     - 184.8 / 184.6 mVppd

The eye width at ss 0 C went from 0.8986 to 0.8955 UI. At tt the front end's peak gain went from
4.54 to 4.51 and its noise from 2.11 to 2.27 mV rms.

Crossed corners
~~~~~~~~~~~~~~~

The signoff corners pair the slow process with high resistors and the fast one with low. The
specification's ranges also allow the crossings below. ``make crossed``
(``benches/crossed.py``) runs this deck, the slicer and timing benches and the model outside CI
with each crossing's header in place of signoff's (``signoff sim --at`` refuses ``res_scale``
for a deck whose cells alone use it).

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

``make crossed`` runs the transistor pulse response at the four crossings and gives the
model's conditional eye by superposition over PRBS7 (ideal slicers, model on the schematic's
pulses). The eye stays far above the 40 mVppd row, so neither miss closes it.

.. list-table::
   :header-rows: 1

   * - figure (make crossed, model)
     - ss 0 C 0.665 V, R -20 %, C -10 %
     - ff 105 C 0.665 V, R +20 %, C +10 %
     - ff 0 C 0.735 V, R +20 %, C +10 %
     - ss 105 C 0.665 V, R -20 %, C -10 %
   * - h0 / h1
     - 75.1 / 12.3 mV
     - 171.1 / 9.0 mV
     - 222.1 / -3.6 mV
     - 60.4 / 11.5 mV
   * - residual ISI
     - 9.5 mV
     - 28.1 mV
     - 40.3 mV
     - 9.6 mV
   * - conditional eye
     - 135.6 mV
     - 293.8 mV
     - 377.6 mV
     - 106.4 mV

Slicer and DAC
--------------

Each slicer is a StrongARM latch whose offset DAC sinks current from one of its integration
nodes, never from the input. ``rx_logic`` turns the 7-bit code into sign and magnitude and
drives binary-weighted unit enables for one side only, so the DAC holds no logic (32 devices:
its local mirror and one lvt unit with a switch for each bit and side). The three fine bits
switch their units' sources, and the coarse bits (and the 64-unit branch) switch their drains
with the units' sources on vss, so an off coarse unit holds its own drain at vss and only the
fine bits' small source nodes float between decisions. A positive code raises the threshold. Its unit current comes from bias_gen, which adds a
replica of the slicer's clocked tail (one slvt fin with its gate at vdd, mirrored 1:12) to a
share of iref and takes back an rvt copy of an iref diode. The replica makes the step follow
the slicer's gain over process and supply, and the rvt copy, which grows with temperature,
cancels the slicer's higher gain when cold. No resistor sets it, so the step does not follow
res_scale.

The figures come from the slicer testbench, ``benches/slicer.sp``, on the schematic. Each
column is one run of ``signoff sim signoff/moori.toml slicer --corner NAME``. One slicer with
its DAC and the real bias_gen is fed from ctle_stage2's output impedance at the front end's own
common mode, and loaded by its select latch and wire. Thresholds are found by bisection inside
the deck. The resolve time is the slowest clock-to-output (50 % to 50 %) for an input 20 mV
(or 10 mV) beyond the actual threshold, either sign, each after an opposite decision, at codes
0, -64 and +63.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss 0 C
     - ss 105 C
     - ff 0 C
   * - common mode at the slicer input
     - 0.575 V
     - 0.531 V
     - 0.522 V
     - 0.625 V
   * - resolve time at 20 mV
     - 27.7 ps
     - 34.9 ps
     - 38.3 ps
     - 21.4 ps
   * - DAC step (codes -32 to +31)
     - 2.37 mV
     - 2.34 mV
     - 2.32 mV
     - 2.37 mV
   * - DAC reach (smaller of codes +63 and -64)
     - 167 mV
     - 165 mV
     - 162 mV
     - 167 mV

These figures are from slicer bench runs at each corner on the DAC with drain-switched coarse
bits (branch dac2, commit aa69b08), and the clean-clone sign-off run of commit 4d10a17 repeated
their worst values (step, reach and resolve time). The common modes were not printed again. The
coarse bits' switches add 12 slvt fins of drain to each integration node, which costs 1.0 ps of
resolve time at tt and 1.6 ps at ss 105 C against the source-switched DAC (26.6 and 36.7 ps), and
the DAC's supply power in the slicer bench rose from 59.8 to 67.5 uW at tt. Code -64 reads
-258 to -288 mV because the 64-unit branch sits on the coarse line, which runs 10 % above the
fine one to weigh the coarse bits right, and the reach takes the smaller magnitude (code +63).
Before the decode the step was 2.58 to 2.73 mV and the reach 193 to 199 mV. The row limits are 45 ps at 20 mV
(design target 40 ps), at most 3.0 mV per code and at least 150 mV of reach. The reach still
covers a 3 sigma offset (64 mV), h1 and the far edge of the error-free run, but no longer the
197 mV that the second tap's two-bit classes ask. The lane bench's supply energy at tt, every block of ``rx_slice``, the
clock buffer and the interpolators included, is 0.133 pJ/bit (2.12 mW at 16 Gb/s, against the 9.6 mW budget) in the
clean-clone sign-off run of commit 4d10a17. The DACs' own share of it was not measured apart.

At the crossings of supply, temperature and the passives' spread (``make crossed``, outside
CI, last run on the 85-device DAC and not run since), the step stayed within 2.54 to 2.72 mV, the reach at 185 mV or more and the resolve
time at 20 mV within 34.0 ps (ss 0 C 0.665 V with resistors -20 %, ff 105 C 0.665 V with
resistors +20 %, ff 0 C 0.735 V with resistors +20 %, ss 105 C 0.665 V with resistors -20 %).

In this kit a positive delvtrand strengthens a device, so a slicer's input offset is
dvt_n - dvt_p. For the seed-1 draw (``moori.mismatch.draw(1)``) the lane's block runs find the
offsets pe +6.8 to +7.5, me -24.9 to -24.1, po -7.3 to -6.5 and mo +16.4 to +17.2 mV over the
corners, a spread within the 0.8 mV resolution of their bisection (clean-clone sign-off run of
commit ea652f3).

Offset trim
-----------

Each slicer's offset is trimmed by rx_logic's calibration with cal_short high, which opens the
series switches and ties the CTLE inputs to the centre tap, so the far end may keep sending
throughout. It takes one slicer at a time, with the other phase parked at a full-scale code so
that the select stays put, and runs a successive approximation from bit 6 down. Each step waits
five words for the DAC and counts the ones among 128 decisions, and a check step follows. The
trim stays in the slicer's code when the h1 search adds to it. The offset bench,
``benches/offset.py`` (a command bench, schematic), runs the same steps on transistors for 32
seeded draws of 15 mV sigma on each slicer input device (``moori.mismatch.draw(seed)``, seeds 1
to 32, all four slicers). One deck per draw holds the front end, the clock buffer, the four
slicers with their DACs and both select latches, and the transmitter sends static logic 0 into
the pads throughout. We chose static 0 because it left the larger mean at the slicer inputs in
the front-end bench at both slow corners, and PRBS7 gave the same trims on the two draws we
tried. All four slicers step together there, and the bench reads the slicer outputs rather than
the word. The control script stops after each step, reads every slicer's decision in the step's
third clock period (a transient has no noise, so one decision stands for 128), sets or clears
the bit as rx_train does and resumes. The check step only decides cal_fail at a rail, so the
bench runs it only when a slicer sits at one. The offset before and after trim is then bisected
at codes 0 and the trim in the slicer bench's harness, and rx_logic calibrates the model set up
with each draw's measured offsets and DAC step in Icarus.

With the decoded DAC (32 devices, the coarse units behind drain switches) the clean-clone
sign-off run of commit 4d10a17 gave a residual after trim of at most 3.137 mV at ss 105 C and
3.107 mV at ss 0 C, and a worst offset before trim of 73.58 mV, and in none of the 32 draws
does the logic's trim on the model land more than a code from the transistors'
(``offset_logic_agreement``). With every unit behind a source switch, 1 draw at ss 105 C and 2
at ss 0 C had disagreed, because an off unit's source floated and carried a memory of the last
decision (design notes). The bench runs the SS models with a 4 ps ceiling on the time step,
since 8 ps gave wrong trims with the drain switches, and cost 435 and 479 CPU s against the
400 CPU s share (``bench_cpu_time`` in ``signoff/pending``). The table below is from the former
85-device DAC.

.. list-table::
   :header-rows: 1

   * - figure (32 draws, 128 slicers)
     - tt
     - ss 0 C
     - ss 105 C
     - ff 0 C
   * - worst offset before trim
     - 74.0 mV
     - 74.0 mV
     - 73.2 mV
     - 74.0 mV
   * - worst residual after trim
     - 4.13 mV
     - 4.10 mV
     - 4.16 mV
     - 6.56 mV
   * - draws where the logic's trim is more than one code from the transistors'
     - 0
     - 0
     - 0
     - 1

The row asks at most 10 mV after trim at ss 0 and 105 C. The residual of an ideal
approximation lies between one step below zero and zero, because it keeps the highest code
whose threshold is below the shorted input. The rest of the spread, about 1.5 mV either way,
comes from the slicer in place (real CTLE, four slicers kicking back, two periods of settling)
against the slicer bench's harness and from the 0.8 mV bisection grid. At ff the two largest
offsets (about -70 mV) come out two to three codes short, and one draw's logic trim lands more
than a code from the transistors'. The bench waits two clock periods after each code change
and the DAC's bias lines are likely still settling after a coarse-bit change, while rx_train
waits five words, so the chip's own calibration is not expected to show it. It stands open in
``signoff/pending``. The figures are from ``make wire-study`` at 0.15 fF (offset bench,
schematic), made before the isolating switches. On the SS models the bench steps at up to 8 ps,
which gave the same trims as 1 ps, and elsewhere at 1 ps.

With the switches in and the transmitter sending, the offset bench
(``signoff sim signoff/moori.toml offset --corner NAME``, schematic) gave the figures below. The
clean-clone sign-off run of commit ea652f3 gave the same figures and cost 1004 CPU s at ss 0 C
and 854 CPU s at ss 105 C.

.. list-table::
   :header-rows: 1

   * - figure (32 draws, 128 slicers)
     - ss 0 C
     - ss 105 C
   * - worst offset before trim
     - 73.58 mV
     - 73.58 mV
   * - worst residual after trim
     - 4.087 mV
     - 4.169 mV
   * - draws where the logic's trim is more than one code from the transistors'
     - 0
     - 0
   * - slicers whose calibration failed
     - 0
     - 0
   * - CPU, this bench / the former bench, same loaded machine
     - 1089 / 1178 s
     - 829 / 1028 s

The former bench cost 1164 and 1000 CPU s at ss 0 C and ss 105 C in the clean-clone sign-off run
of commit d3a1b71. The bench is still well over its share of 500 CPU s a corner, and that aim is
not met. The calibration transients alone take 14 to 16 CPU s a draw, or 450 to 500 s for the
32 draws. Four attempts fell short: sources in place of the front end saved 3 %, one settling period
instead of two moved the trims, a clock without breakpoints gave wrong decisions at the 8 ps
step, and the solver options we tried changed nothing.

Phase interpolators
-------------------

The bench supplies two 8 GHz clocks in quadrature, cki and ckq, each through 50 ohm with 12 ps
edges at one fixed phase against the transmitter. Two phase interpolators make the data clock
(through the clock buffer to ck and ckb) and the edge clock (to cke and ckeb) from them. Each
one selects an I slot (I or I inverted, by s0) and a Q slot (Q or Q inverted, by s1), and 16
units of 82 kohm sum the two slots on a mixing node of about 12 fF, whose transition is slowed
past the 31.25 ps spacing of the phases it mixes. A self-biased inverter, a cross-coupled
stage and an output inverter restore it to the rails. A code c of 0 to 63 turns on c mod 16
units of the Q slot in quadrants 0 and 2 and 16 - (c mod 16) in quadrants 1 and 3, so each
select changes only where its slot has no weight and the code wraps from 63 to 0 by one step.
The edge interpolator takes the data code plus 16, a quarter period later.

The lane's phase-table run drives both interpolators through their clock buffers into their
real loads (four slicers, two select latches, two retimers and the divider on ck, the edge
slicer, edge latch and retimer on cke) and steps the code once a period through all 64 codes,
every select and thermometer line with its complement as ``rx_logic`` drives them. Each code's
phase is taken from the start of the cki source's ramp to the clock at its slicer pins, so the
buffer's code-dependent delay is part of every step. The same run gives the model its table, and
``make interpolator`` runs it alone. The figures below come from the lane benches of the
clean-clone sign-off run of commit 9f4afe3 at each corner, on the schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - largest step (ps)
     - smallest step (ps)
     - spacing error (ps)
     - mixing 10-90 at any code (ps)
     - phase-table CPU (s)
   * - tt
     - 2.365
     - 1.501
     - 0.195
     - 30.25
     - 228
   * - ss (105 C)
     - 2.356
     - 1.551
     - 0.290
     - 34.17
     - 235
   * - ss (0 C)
     - 2.422
     - 1.549
     - 0.306
     - 33.48
     - 224
   * - ff
     - 2.333
     - 1.329
     - 0.158
     - 27.91
     - 230

The rows hold the largest step to 3.9 ps, the smallest to 0 or more (monotonic, the wrap from
63 to 0 included) and the spacing error, the largest |edge(c + 16) - data(c) - 31.25 ps|, to
4 ps at every corner. The mixing node swings less at the codes between the single phases, so
its 10-90 time over its own swing reads shorter there (27.91 ps at ff). At the single-phase
codes it takes 36.7 to 40.1 ps (interpolator runs of the circuits branch). At ss 0 C the node does
not settle within half a period, and the sweep reads a code near a quadrant boundary up to
0.75 ps off the same code held alone (design notes). The code-0 delay from the cki ramp to ck
is 97.25, 0.85, 120.92 and 76.92 ps (mod 125 ps) at tt, ss, ss 0 C and ff. The lane and the logic
bench's case files take each corner's table into the model.

Clocking and demux
------------------

The clock buffer drives ck to the even slicers, select latch and retimer, and ckb to the odd
ones. Each select latch's stream is retimed by a latch that closes on its own phase's next
rising edge, so the even stream leaves on ck's falling edge and the odd stream on its rising
edge, whatever the slicer and select-latch delays. The divider gives ck4e on ck's rising edge,
and ck4o and ck2 half an 8 GHz period later through latches that are open while ck is low. Every
demux stage therefore samples half a bit or more after its data leaves, and the timing tracks
over corners with no delay line. The word changes on the rising edge of ck2. The demux latches
hold no keepers (30 devices a stage against 50), because no clock leaves a node floating for
more than 250 ps. In the clean-clone sign-off run of commit 4d10a17 the timing bench gave a
smallest margin of 33.21, 33.13 and 30.81 ps and a loop slack of 23.34, 27.44 and 39.53 ps at
ss 105 C, ss 0 C and ff, at 158 to 181 CPU s a corner, with no edge bit out of its slot. At
ss 0 C and ff its arrivals deck ran with the Sparse solver after KLU stopped it (design notes).

The logic does not take ck2 itself. The divider passes ck2 through a master-slave flop on ck and
inverts it (22 devices), and this ck2_logic goes to ``rx_logic``'s ck2 port, which captures on
the falling edge. That edge comes one ck period, or 2 UI, after the demux launches a word (2.00 UI
at tt and 2.03 UI at ss 105 C in the timing bench). On ck2's own falling edge the capture would
come 4 UI after the launch, and the latency would grow by 2 UI. For example the ss 105 C lane with
a 55 % clock duty cycle captures 14.08 UI after the pad crossing, and on ck2's falling edge the
capture would have come at about 16.1 UI, past the specification's 16 UI.

Note that ck2_logic can drive only a light load. The slave latch's keeper reads ck2_logic at
the port, as the ck2 latch's keeper reads ck2, so a heavy load there can hold the old level
once ck rises. With ideal clocks at tt, 10 fF on the port moved the capture to 2.3 UI
after the launch, and at 40 fF ck2_logic lost edges. The logic's clock port must therefore be one
small buffer placed next to the slice, which then drives the logic's clock tree.

The margins come from the timing testbench, ``benches/timing.py`` (a command bench), on the
schematic. The ss and ff columns are from the clean-clone sign-off run of commit ea652f3, which
runs the bench at ss 0 C, ss 105 C and ff only because tt never binds. At tt the last row and
the smallest margin are from one run of ``signoff sim signoff/moori.toml timing --corner tt -j 1``
with ck2_logic, and the other rows from an earlier run. At the other corners those rows moved by
under 1 ps with ck2_logic. One run
of rx_slice's back end from PRBS7 at the slicer inputs gives each stage's data arrivals, then
each latch is clocked by one recorded period of the real clocks while a bisection moves one data
edge, for both polarities, until the captured bit changes. The last stage is judged against
ck2_logic's falling edge from the same run, with an ideal capture, so the logic's own setup and
hold are left to its flow.

.. list-table::
   :header-rows: 1

   * - setup / hold margin
     - tt
     - ss 0 C
     - ss 105 C
     - ff 0 C
   * - select latch to retimer
     - 71.4 / 48.7 ps
     - 57.1 / 60.7 ps
     - 50.2 / 64.4 ps
     - 82.8 / 37.3 ps
   * - retimer to first demux stage
     - 40.1 / 74.5 ps
     - 32.3 / 77.0 ps
     - 26.9 / 78.0 ps
     - 46.5 / 72.4 ps
   * - first to second demux stage
     - 79.7 / 94.5 ps
     - 65.8 / 102.3 ps
     - 57.9 / 104.3 ps
     - 91.7 / 87.6 ps
   * - d to ck2_logic's falling edge, into the logic
     - 103.8 / 392.1 ps
     - 98.2 / 395.6 ps
     - 95.7 / 396.4 ps
     - 108.6 / 389.1 ps
   * - smallest (``margin_ps``)
     - 40.1 ps
     - 32.3 ps
     - 26.9 ps
     - 37.3 ps

The row asks at least 5 ps at every corner. Setup into the logic is about 96 to 109 ps here,
which the SDC's d delays turn into the logic's own budget (see Logic layout). At the four
crossings named under Slicer and DAC the smallest margin is 29.2 ps (``make crossed``). With
every wire load doubled the smallest margin is 11.7 ps at ss 105 C (``make wire-study``), and
the window search that places each latch's sampling offset can move by 3 to 6 ps when the
recorded clocks move by 0.2 ps, which stands open in ``signoff/pending``. These two studies were
made before ck2_logic, when the last stage was judged against ck2's falling edge.

The unrolled tap closes a loop between the phases: the odd select latch's output is the even
select latch's sel, and it must settle before the even slicers' decision reaches that latch,
and the other way round. The timing bench reads the loop slack on the same arrivals run, from
the first slicer output of a phase crossing vdd/2 back to the moment the other phase's sel
pair settled (80 % of the swing for the rising half, 20 % for the falling half, because at half
supply both select pairs conduct alike).

.. list-table::
   :header-rows: 1

   * - loop slack (``loop_slack_ps``)
     - tt
     - ss 0 C
     - ss 105 C
     - ff 0 C
   * - wire_ff 0.15
     - 33.9 ps
     - 27.6 ps
     - 24.1 ps
     - 39.7 ps
   * - wire_ff 0.30
     - 31.4 ps
     - 23.8 ps
     - 18.9 ps
     - 38.1 ps

The row asks at least 5 ps at every corner. The figures are from ``make wire-study`` (timing
bench, schematic), and the clean-clone sign-off run of commit ea652f3 gave the same figures at
0.15 fF. The select latch's NMOS followers stop a threshold below vdd, so its rising
output is slow, but it only has to beat the other phase's decision, which comes 34.6 ps or more
after that phase's clock.

The edge path samples the slicer input on cke, the clock of the edge interpolator, which the
logic sets to the data code plus 16, so cke rises half a UI after ck. The edge slicer is the
data slicers' cell, and its offset DAC holds a trim only. The edge latch holds its
return-to-zero decision, a retimer passes it on cke's falling edge, and the odd tree's ck4o
stage takes it half a cke period later. From there the edge stream runs beside the odd stream,
so e[k] leaves the second stage in the slot of d[2k+1] and holds the sample between d[2k] and
d[2k+1] of the same word. Because the retimer launches the stream from a cke edge and not from
the slicer's decision, the hand-off into the ck domain does not depend on how long the slicer
takes. It moves only with the spacing of the two clocks.

The edge latch also carries 52 fins of gate load on its clock pin, so that cke sees the same
load as ck and both clock buffers have the same delay. Without it, cke reached its slicer
1.7 ps early at tt. The spacing that remains is the interpolators' own.

In the timing bench the inputs of both clock buffers are driven through 50 ohm with 12 ps
edges, the edge one 31.25 ps after the data one. The edge slicer gets its own input, held at
20 or 150 mVppd over the 2 UI around each edge sample, because at the data's crossings an edge
decision is metastable by design, and a decision's timing is judged from 20 mV up as for the
data slicers. Every edge of the retimed edge stream is launched by cke, so the interpolators'
spacing allowance of 4 ps moves all of them alike. The bench judges the hand-off into the ck
domain with its recorded edges moved 4 ps either way, and both ``margin_ps`` and
``edge_margin_ps`` include that figure. A check run at tt with the buffers' inputs 27.25 ps
apart gave 76.34 / 33.95 ps at that hand-off, against 76.35 / 33.94 ps predicted from the
nominal run. The bench also checks that every captured e[k] holds the edge sample between the
same word's d[2k] and d[2k+1] (``edge_slot_errors``), and the ``edge_slots`` row asks for none.
The figures below are from ``signoff sim signoff/moori.toml timing --corner NAME`` at commit
27708a0's circuits (schematic).

.. list-table::
   :header-rows: 1

   * - edge path, setup / hold margin
     - tt
     - ss 0 C
     - ss 105 C
     - ff 0 C
   * - edge latch to retimer
     - 73.2 / 47.2 ps
     - 59.9 / 57.5 ps
     - 51.7 / 64.7 ps
     - 84.0 / 36.6 ps
   * - retimer to the ck4o stage, into the ck domain
     - 72.3 / 37.9 ps
     - 65.8 / 39.3 ps
     - 61.2 / 39.0 ps
     - 78.3 / 36.2 ps
   * - the same with the edge clock 4 ps late / early
     - 68.3 / 33.9 ps
     - 61.8 / 35.3 ps
     - 57.2 / 35.0 ps
     - 74.3 / 32.2 ps
   * - first to second demux stage
     - 79.2 / 157.0 ps
     - 65.0 / 165.7 ps
     - 57.4 / 168.1 ps
     - 91.5 / 149.6 ps
   * - e to ck2_logic's falling edge, into the logic
     - 101.2 / 394.6 ps
     - 95.3 / 398.6 ps
     - 92.4 / 399.8 ps
     - 106.4 / 391.1 ps
   * - smallest of the edge path (``edge_margin_ps``)
     - 33.9 ps
     - 35.3 ps
     - 35.0 ps
     - 32.2 ps
   * - smallest of all (``margin_ps``)
     - 33.9 ps
     - 33.0 ps
     - 27.6 ps
     - 32.2 ps
   * - cke after ck at the slicers, inputs 31.25 ps apart
     - 31.11 ps
     - 31.06 ps
     - 31.05 ps
     - 31.16 ps

In the same runs the data path's margins moved by up to 3.7 ps from the table above, because
ck4o and ck2 now also clock the edge stream's demux. The largest change is into the logic. The
words now reach rx_logic 2.2 to 3.3 ps later against ck2_logic, since ck2 drives six second
stages instead of four, and the SDC's input delays on d and e need that much more. Every
captured word and edge bit was right at every corner.

With every wire load doubled (``--at wire_ff=0.3``) the edge path's smallest margin was 38.1 ps
at ss 105 C and 34.4 ps at ff 0 C, and cke still came 31.05 and 31.15 ps after ck. The smallest
margin of all there was 8.6 ps at ss 105 C, the data path's setup from retimer to first demux
stage, against 11.7 ps in the wire-load study made before ck2_logic.

The edge path adds 221 uA (155 uW) at tt to the back end's supply, interpolators not included,
from ``benches/timing.py --corner tt --edge-current``. That option runs the back end twice for
1.9 ns on the timing bench's stimulus, with and without the edge path's blocks, and takes the
difference over the same two words, so it includes the load that the edge demux puts on ck4o
and ck2. The back end drew 920 uA in all.

The timing bench costs 303, 320 and 311 CPU s at ss 105 C, ss 0 C and ff (``signoff sim
signoff/moori.toml timing --corner NAME`` on a loaded machine), against its share of 380. The
arrivals run takes about 85 % of that. The seven window runs take 54 to 65 CPU s in all,
because they replay the recorded clocks from B sources, which set no breakpoints, and loosen
the current tolerance to 100 pA.

The lane measures the delay from the rise of ck2_logic, the clock at the logic's ck2 port, to
each data bit on its own waveforms. The logic's SDC takes the input delays on d from these
(see Logic layout). The lane also gives the clock insertion delay of each phase.

.. list-table::
   :header-rows: 1

   * - lane bench, clean-clone sign-off run of commit ea652f3
     - tt
     - ss 0 C
     - ss 105 C
     - ff 0 C
   * - ck2_logic rising to d, min / max
     - 144.5 / 148.5 ps
     - 148.9 / 155.0 ps
     - 150.3 / 158.1 ps
     - 140.4 / 142.6 ps
   * - clock insertion delay, ckp pin to ck / ckn pin to ckb at the slicers
     - 15.0 / 15.0 ps
     - 17.3 / 17.4 ps
     - 18.5 / 18.5 ps
     - 12.9 / 12.9 ps

With every wire load doubled at ss 105 C, d comes 138.5 to 148.7 ps after the rise of
ck2_logic. The early end lies 1.9 ps before the SDC's minimum, against about 390 ps of hold
room at the capture edge.

Model
-----

The link model (``moori.model``) takes from the block runs of one corner the pulse response at
the slicer input (a 1 UI pulse at the real swing through the channel, pads and CTLE, less the
idle level), each slicer's offset and DAC step with the seed-1 draw, and the clock insertion
delay. It gives the conditional eye by superposition over PRBS7 and by peak distortion, h0, h1
and the residual ISI that the unrolled tap leaves, the best sampling phase, and an error-rate
estimate, 0.5 erfc(m / (sqrt 2 sigma)), with sigma from 1 mV rms noise and 1 ps rms jitter
times the signal's slope at the sampling instant. The estimate is not a measurement, and the
front end's measured noise (2.0 to 2.5 mV rms) is about twice what it assumes. The same model
is the analog side of the logic bench, turning each slicer's code into decisions UI by UI.

As the analog side, the model lets the transmitter send through calibration. While cal_short
is high the slicers see ``cal_leak`` times the signal, plus the noise. ``CAL_LEAK`` in
``moori.model`` is 1.1e-4, the largest ``cal_leak_ratio`` of the front-end bench (ss 105 C,
schematic), and each parameter set can carry its own. The analog side can also stop the
transmitter's transitions from a given word on, at zero differential or as a static 0, and can
swap P and N on the board.

.. list-table::
   :header-rows: 1

   * - figure (lane bench in the clean-clone sign-off run of commit ea652f3, model)
     - tt
     - ss 0 C
     - ss 105 C
     - ff 0 C
   * - h0 / h1
     - 130.4 / 10.6 mV
     - 174.1 / 7.4 mV
     - 141.9 / 13.3 mV
     - 98.6 / 13.0 mV
   * - residual ISI
     - 10.4 mV
     - 29.2 mV
     - 21.0 mV
     - 8.5 mV
   * - conditional eye by superposition over PRBS7
     - 242.4 mV
     - 297.5 mV
     - 246.1 mV
     - 183.3 mV
   * - error-rate estimate at the trained codes, log10
     - -565
     - -397
     - -401
     - -542

The residual ISI is over its 20 mV budget at both slow corners, which the eye easily absorbs.
The figures are printed by the model bench (``signoff sim signoff/moori.toml model --corner
NAME``) and by the lane bench, which runs the same block runs and model first. Sign-off runs the
model bench only at tt, for its own ``model_training`` row. That row gives the fault with the
DAC's output ports swapped (``tests/faults/dac_ports_swapped.patch``) a short bench of 243 CPU s,
which reads 4 training failures under the fault.

Tolerances and margins
----------------------

The lane was run off its nominal conditions at ss 105 C and ff 0 C (``make tolerances``,
schematic, 160 bits each). These runs, and the margin scan below, were made on the lane before
the isolating switches, ck2_logic and the per-phase eye, with the former rx_term and 208 UI.
rx_term has no DC path for the common mode, so the CTLE's bias follows the transmitter, and its
common mode reaches the block runs and the training as well as the lane. The ripple and the duty
cycle apply to the transistor lane after training at the nominal conditions.

.. list-table::
   :header-rows: 1

   * - condition
     - ss 105 C: errors / bits, eye height, eye width
     - ff 0 C: errors / bits, eye height, eye width
   * - transmitter common mode 0.40 V
     - 0 / 160, 254.0 mVppd, 0.92 UI
     - 0 / 160, 183.1 mVppd, 0.96 UI
   * - transmitter common mode 0.50 V
     - 0 / 160, 250.3 mVppd, 0.92 UI
     - 0 / 160, 186.0 mVppd, 0.96 UI
   * - 20 mVpp at 500 MHz on vdd
     - 0 / 160, 250.6 mVppd, 0.92 UI
     - 0 / 160, 184.3 mVppd, 0.96 UI
   * - 8 GHz clock duty 45 %
     - 0 / 160, 253.3 mVppd, 0.92 UI
     - 0 / 160, 184.8 mVppd, 0.96 UI
   * - 8 GHz clock duty 55 %
     - 0 / 160, 253.3 mVppd, 0.92 UI
     - 0 / 160, 184.8 mVppd, 0.96 UI

At nominal conditions the wire-load study's lanes give 253.2 and 184.8 mVppd. The trained codes
moved by at most one code with the common mode and not at all with the ripple or the duty cycle,
and the duty cycle moved the latency by 0.1 UI either way because the odd phase samples on ck's
falling edge.

The current lane keeps that latency shift. At ss 105 C a 45 % duty cycle gave 13.89 UI to the
capture edge (11.86 UI to the launch) and a 55 % duty cycle 14.08 UI (12.06 UI), against 13.98
UI (11.96 UI) at 50 % (``benches/study.py lane --corner ss`` with ``--duty 0.45`` and ``--duty
0.55``, schematic, no errors). Because each phase is now sampled on its own clock, the duty
cycle also shows in the odd eye. In a lane run at tt with a 45 % duty cycle the odd sampling
instants moved 6.22 ps early and the odd eye width fell from 0.957 to 0.864 UI, while the even
eye width stayed at 0.957 UI, with no errors.

``make margin-scan`` plots the model's voltage and timing bathtubs at the trained codes at tt
and ss 105 C (error-rate estimate with 1 mV rms noise and 1 ps rms jitter), and overlays the
errors that the transistor lane makes in 160 bits when its clock is shifted against the data
after training.

.. image:: margin_scan.png

The model keeps its estimate below 1e-15 for a threshold offset of up to about 106 mV
either way at both corners, and for a sampling phase from -20 to +21 ps of the trained phase
at ss 105 C (-21.5 to +22.5 ps at tt). The lane made no error from -30 to +20 ps at either
corner, and 76 errors at +30 ps at both. At -40 ps it made 49 errors at ss 105 C and 76 at tt
(``make margin-scan``, 160 bits a run, schematic). So the model's timing bathtub lies inside
the lane's error-free span, and it is the more pessimistic of the two on the early side, where
the lane still samples right 30 ps early.

Logic
-----

``rx_logic`` captures the demux word on the falling edge of its ck2 port, which the slice drives
with ck2_logic, 2 UI after the demux's launch. It packs four words into 32 bits on a 500 MHz
clock (ck_word) divided from ck2. After a start it trims each slicer's offset by successive
approximation with cal_short high, parking the other phase at a full-scale code so that its
select is constant. It then waits for the far end to send (see below). The h1 search sweeps +c
and -c with the unrolled tap live, scored by a self-synchronising PRBS check that also fails a
word with no transition, locks a free-running PRBS reference at the centre of the clean run, and
sweeps one code on all four slicers, scoring each slicer only on bits whose previous reference
bit selects it. Each DAC code is the saturating sum of its trim and h1 code. With the default
counts and a far end that sends from the start, a bring-up takes about 4,000 words (8 us). A word
here is a ck_word period of 32 bits.

The far end may send or stay quiet while the slicers calibrate, and it may start late. So after
calibration, and after a start that skips calibration, the sequencer waits for 16 consecutive
words with transitions before it starts the h1 search. During the wait every slicer sits
8 codes (about 21 mV) above its trim, so noise on an idle line makes no transitions. If no such
run comes within 2,560 words of the wait's start, the sequencer stops with wait_timeout set. The
search has not run then, so h1_fail stays clear. Without the wait, a line that goes quiet after
calibration sends the search through a flat input, and the former RTL ended that case with
h1_fail on all four slicers.

The polarity bit (CONTROL[6]) inverts the received data in the checker, ahead of both PRBS
checks, for a board that swaps P and N. The ones counts of calibration and the error classes of
each slicer stay on the bits as the slicers decided them, because the select latches act on
those.

Clock recovery
~~~~~~~~~~~~~~

The edge samples (e) come in with the data, one between the two bits of every even-to-odd
pair, so a word carries up to 16 of them. Where the pair's bits differ, an edge sample that
still shows the earlier bit says the clock is early, and one that shows the later bit says it
is late. The majority over the word moves a phase accumulator by one code, later for early
votes. An integrator of the same votes adds its learned rate to the accumulator every word, so
a frequency offset is followed without a standing phase error. The accumulator's top six bits
are the loop's code. The edge interpolator takes it plus 16 (half a UI later), and the data
interpolator takes it plus the signed offset in CDR_CONTROL. Outside the h1 search the vote is
taken from the packed word, the lines of both interpolators are decoded into registers from the
next code, and a sample reaches the code that it moves 3.25 words later in the RTL alone. With
the chip's analog path in (a sample taken 13.05 to 13.33 UI before its capture edge, and a
code applied 900 ps after its word clock edge plus 125 ps of interpolator settling) the logic
bench measures 3.93 words (``cdr_registers`` case, logic bench on commit dbb424b, RTL on the
model). The loop then slews up to one code (1.95 ps) a word, about 975 ppm.

.. list-table::
   :header-rows: 1

   * - loop parameter
     - value
   * - accumulator
     - 6 code bits and 10 fraction bits
   * - frequency term
     - 12 bits, 2^-10 code a word a unit (0.954 ppm), saturating
   * - integrator gain
     - 4 units a vote until the clock lock ends, then 1
   * - lock window and bound
     - 128 words, votes balanced within 12, at least 64 words with votes
   * - settling before lock
     - 5 more windows at the acquisition gain after the first balanced one
   * - hold bound once locked
     - votes balanced within 40 a window
   * - lock time-out
     - 2,560 words (two periods of the jitter mask's 400 kHz), the sequencer's lock state 5,120
   * - wait for transitions time-out
     - 2,560 words

Because each vote moves the frequency term by one unit after the clock lock, a window's
balance is also the term's change over it, so a small balance says the frequency has settled
as well. cdr_locked follows the last window. The loop runs from the end of calibration. After
the wait the sequencer holds every h1 code at zero until cdr_locked rises, and only then starts
the h1 search, during which the loop keeps tracking. In the coarse sweep a word votes only if
the self-synchronising check finds it clean and its coarse code continues a clean run, while the
frequency term keeps turning the phase, and the sweep stops 4 dirty codes after a clean run of
at least 2. The first rule matters because a code past the run can give clean words of the
pattern one bit early, whose votes all say early. Once the reference has locked, the phase
detector takes its data bits from the reference, because the fine sweep moves every slicer out
of its run. It does so during the fine sweep and its pick alone. From done on, the received
words feed the detector (the first 7 words of done, which still carry the sweep's last codes,
do not vote), so traffic, a restarted pattern, PRBS31 or a polarity change after bring-up leave
the loop locked (logic bench cases ``cdr_far_prbs31``, ``cdr_far_restart`` and
``cdr_far_swap``: 0 sync errors over about 3,900 words, the phase within 0.16 to 0.19 UI).

Lock is declared on the vote balance only after the frequency term has settled: the first
balanced window starts five more at the acquisition gain. At ±200 ppm the term stands at
+194.5 and -202.2 ppm at the lock word, after 897 and 1,025 words (``cdr_ppm_plus`` and
``cdr_ppm_minus`` at ss). With the jitter mask's sinusoidal jitter present from reset at 80,
40, 10, 4 and 0.4 MHz, on the tt, ss and ff case files, every bring-up locks, trains and holds
no error (fifteen ``cdr_sj_reset_*`` cases). There the term is not judged at the lock word,
because below 10 MHz the mask itself swings the frequency by ±196 ppm.

The edge slicer is calibrated fifth, after the four data slicers, on its own decisions with
cal_short high, and its trim is the whole of its code (code_ed). A bring-up at tt now takes
about 4,700 words, of which the clock lock takes 769 words at 0 ppm and 897 to 1,025 words at
200 ppm, the settling windows included (logic bench on commit dbb424b).

The ports are listed below. ck_word is ck2 divided by four in a register of its own, clocked on
ck2's falling edge, and it leaves through a gate that holds it low in reset. The flow declares it
a generated clock on that gate. Every output in the ck_word domain comes from a flop
clocked by ck_word's rising edge, either directly or through the override select (the codes)
or an OR of four flags (cal_fail, h1_fail).

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - clock domain
     - meaning
   * - ck2
     - in
     - 1
     - clock
     - 2 GHz word clock, ck2_logic from the slice through one small buffer
   * - rst_n
     - in
     - 1
     - asynchronous
     - reset, active low, asserted asynchronously and released by a two-flop synchroniser in
       each domain
   * - d
     - in
     - 8
     - ck2, falling edge
     - demux word, d[0] the earliest bit, even-phase bits at d[0], d[2], d[4] and d[6]
   * - e
     - in
     - 4
     - ck2, falling edge
     - edge samples of the same word, e[k] between d[2k] and d[2k+1]
   * - ck_word
     - out
     - 1
     - generated from ck2
     - 500 MHz word clock (ck2 divided by 4), the clock of the training and register bus
   * - code_pe, code_me, code_po, code_mo
     - out
     - 7 each
     - ck_word
     - two's complement DAC codes of the even +h1, even -h1, odd +h1 and odd -h1 slicers
   * - code_ed
     - out
     - 7
     - ck_word
     - two's complement DAC code of the edge slicer, its trim alone
   * - dac_pe_p, dac_me_p, dac_po_p, dac_mo_p, dac_ed_p
     - out
     - 7 each
     - ck_word
     - p-side unit enables of each DAC, bit k is p_k, the magnitude of a negative code
   * - dac_pe_n, dac_me_n, dac_po_n, dac_mo_n, dac_ed_n
     - out
     - 6 each
     - ck_word
     - n-side unit enables of each DAC, bit k is n_k, a positive code
   * - pi_data_select, pi_edge_select
     - out
     - 2 each
     - ck_word
     - {s1, s0} of the data and edge interpolators
   * - pi_data_thermometer, pi_edge_thermometer
     - out
     - 16 each
     - ck_word
     - thermometer lines of the data and edge interpolators, bit k-1 is t_k
   * - pi_data_select_b, pi_edge_select_b, pi_data_thermometer_b, pi_edge_thermometer_b
     - out
     - 2 and 16 each
     - ck_word
     - complements of the select and thermometer lines
   * - cal_short
     - out
     - 1
     - ck_word
     - high during offset calibration or while CONTROL[5] is set
   * - reg_write
     - in
     - 1
     - ck_word
     - register write strobe
   * - reg_address
     - in
     - 4
     - ck_word
     - register address, for writes and reads
   * - reg_write_data
     - in
     - 32
     - ck_word
     - write data
   * - reg_read_data
     - out
     - 32
     - ck_word
     - read data of the address presented one word earlier
   * - done
     - out
     - 1
     - ck_word
     - bring-up finished, whether or not it succeeded
   * - calibrated
     - out
     - 1
     - ck_word
     - calibration finished and the trims are its result, cleared by a start that calibrates
       and by a TRIM write
   * - cal_fail
     - out
     - 1
     - ck_word
     - a slicer's trim (the edge slicer's included) ended at a rail with its ones count still
       one-sided
   * - wait_timeout
     - out
     - 1
     - ck_word
     - no run of 16 words with transitions within 2,560 words of the wait's start, so the h1
       search did not run
   * - h1_fail
     - out
     - 1
     - ck_word
     - a slicer has no usable error-free h1 run, or the coarse step found no clean code
   * - lock_timeout
     - out
     - 1
     - ck_word
     - the reference did not lock within 512 words, and the coarse code was kept as h1
   * - cdr_locked
     - out
     - 1
     - ck_word
     - the clock recovery's votes balanced within 12 over the last 128-word window
   * - cdr_timeout
     - out
     - 1
     - ck_word
     - the clock recovery did not lock within 2,560 words, counted from the end of calibration
       and again from the end of the wait

Writes are sampled on ck_word's rising edge and there is no read strobe. reg_read_data is a
register loaded every word from the address, so a read returns the value one word after the
address is set. Every register resets to 0. Codes sit one to a byte, pe in the low byte. A trim
or override written as a byte keeps its low 7 bits, and 7-bit codes read back sign-extended.

.. list-table::
   :header-rows: 1

   * - address
     - register
     - access
     - bits
     - field
   * - 0
     - CONTROL
     - rw
     - [0]
     - start or restart the bring-up, acted on one word after the write and read as 0
   * -
     -
     -
     - [1]
     - PRBS31 when set, PRBS7 when clear
   * -
     -
     -
     - [2]
     - skip calibration, so that a start goes straight to the wait for transitions with the
       trims as they are
   * -
     -
     -
     - [3]
     - drive the OVERRIDE codes on the pins
   * -
     -
     -
     - [4]
     - clear the error and word counters, acted on one word after the write and read as 0
   * -
     -
     -
     - [5]
     - force cal_short high
   * -
     -
     -
     - [6]
     - polarity, inverts the received data ahead of both PRBS checks
   * - 1
     - STATUS
     - ro
     - [0]
     - bring-up done (the done pin follows a word later)
   * -
     -
     -
     - [1], [2]
     - cal_fail and h1_fail, the OR of [15:12] and [19:16]
   * -
     -
     -
     - [3]
     - lock time-out
   * -
     -
     -
     - [4]
     - reference locked
   * -
     -
     -
     - [5]
     - time-out of the calibration, coarse or fine state
   * -
     -
     -
     - [6]
     - coarse step found no error-free code
   * -
     -
     -
     - [7]
     - calibrated (as the pin)
   * -
     -
     -
     - [11:8]
     - state: 0 idle, 1 calibrate, 2 wait, 3 clock lock, 4 coarse, 5 coarse pick, 6 lock, 7 fine,
       8 fine pick, 9 done
   * -
     -
     -
     - [15:12]
     - cal_fail of pe, me, po and mo, pe at bit 12
   * -
     -
     -
     - [19:16]
     - h1_fail of pe, me, po and mo, pe at bit 16
   * -
     -
     -
     - [20]
     - wait time-out (as the wait_timeout pin)
   * -
     -
     -
     - [21]
     - cal_fail of the edge slicer
   * -
     -
     -
     - [22], [23]
     - cdr_locked and cdr_timeout (as the pins)
   * - 2
     - TRIM
     - rw
     - [6:0], [14:8], [22:16], [30:24]
     - offset trims of pe, me, po and mo, 7-bit two's complement
   * - 3
     - H1
     - rw
     - [7:0], [15:8], [23:16], [31:24]
     - h1 codes of pe, me, po and mo, 8-bit two's complement
   * - 4
     - CODES
     - ro
     - [7:0] to [31:24]
     - the codes on the pins, pe to mo
   * - 5
     - OVERRIDE
     - rw
     - [6:0], [14:8], [22:16], [30:24]
     - codes of pe, me, po and mo driven while CONTROL[3] is set
   * - 6
     - COARSE
     - ro
     - [5:0]
     - coarse code c
   * - 7
     - RUNS
     - ro
     - [7:0] to [31:24]
     - longest error-free fine run of pe to mo, in codes
   * - 8
     - SYNC_ERRORS
     - ro
     - [31:0]
     - errors of the self-synchronising check
   * - 9
     - ERRORS_PE
     - ro
     - [31:0]
     - reference errors on even bits after a 1
   * - 10
     - ERRORS_ME
     - ro
     - [31:0]
     - reference errors on even bits after a 0
   * - 11
     - ERRORS_PO
     - ro
     - [31:0]
     - reference errors on odd bits after a 1
   * - 12
     - ERRORS_MO
     - ro
     - [31:0]
     - reference errors on odd bits after a 0
   * - 13
     - WORDS
     - ro
     - [31:0]
     - words counted
   * - 14
     - CDR_CONTROL
     - rw
     - [5:0]
     - override code
   * -
     -
     -
     - [8]
     - drive the override code as the loop's code, which the loop then holds
   * -
     -
     -
     - [9]
     - freeze the loop's code and frequency term
   * -
     -
     -
     - [15:12]
     - signed offset of the data code against the loop's code, -8 to +7
   * -
     -
     -
     - [23:16]
     - edge slicer's trim, written as its low 7 bits and read sign-extended
   * -
     -
     -
     - [24]
     - load [22:16] as the edge slicer's trim (clears calibrated), read as 0
   * - 15
     - CDR_STATUS
     - ro
     - [5:0]
     - the loop's code, which the edge interpolator takes plus 16
   * -
     -
     -
     - [6], [7]
     - cdr_locked and cdr_timeout
   * -
     -
     -
     - [13:8]
     - data interpolator's code, the loop's code plus the offset
   * -
     -
     -
     - [31:16]
     - frequency term in units of 2^-10 code a word, sign-extended (1 unit is 0.954 ppm)

A write to CONTROL sets every control bit at once, so a start must be written with the PRBS,
skip, override and polarity bits that it needs. Start and clear act a word late, so that those
bits are already in place. TRIM and H1 can be written in any state, and a running calibration or
search overwrites them. Each slicer's code is the saturating sum of its trim and h1 code. The
counters (addresses 8 to 13) run only once a bring-up is done and its final codes have reached
the words. They are cleared when it finishes and by CONTROL[4], and stop just short of full
scale.

The calibrate, coarse and fine states each have a time-out of twice their nominal length, which
sets STATUS[5]. Lock times out after 512 words, and the wait and the clock lock after 1024,
each with its own flag.
The counts are parameters: 128 decisions a calibration step, 16 words with transitions and a
code 8 above the trims for the wait, 8 words a coarse code, 16 lock words, 12 words a fine code
with at least 48 conditioned bits, and runs of at least 17 codes.

The logic bench (``benches/logic.py``, Icarus with cocotb, the model as the analog side) has
30 cases, listed below. In every case the transmitter keeps sending through calibration, and the
model leaks max(``CAL_LEAK``, 1e-2) of its signal past cal_short, which is 1e-2. That is far
more than the front end's 1.1e-4 on purpose, so that a calibration which the signal disturbs
shows up. In the clean-clone sign-off run of commit ea652f3, 17 cases pass and the listed miss
(``tap_over_cursor``) fails, for 290 CPU s. Run alone with two jobs (``benches/logic.py --jobs 2``
under ``/usr/bin/time``) the bench took 244.4 CPU s, against 168.9 s before the wait and its
cases. With clock recovery and the case files made again with each corner's interpolator table
and edge slicer, the bench on commit e2adbe5 (``benches/logic.py``, eight jobs) passes 27 of its
30 cases and fails its three listed misses, for 296 CPU s. The 18 former cases cost about 137 to
145 s of that, because the harness no longer lets cocotb rewrite the assertions of every module
that the simulator imports (about 15 s a simulation). On commit 996e2a3 the bench passes 29
cases and fails its one listed miss, for 188 and 210 CPU s in two runs with two jobs on a
loaded machine, because the simulator no longer imports scipy and the clocked model makes a
word clock period's four words in one call. The bench prints each case's CPU time.

.. list-table::
   :header-rows: 1

   * - case
     - what it checks
   * - ``train_tt``, ``train_ss``, ``train_ff``
     - training on the tt, ss and ff case files
   * - ``sending_through_cal``
     - PRBS7 from reset through training (seed 2): codes on the model's centre, trims within
       0.7 code
   * - ``quiet_after_cal``
     - zero differential from 8-bit word 2000, in the edge slicer's calibration: wait_timeout
       and cdr_timeout set, h1_fail clear, calibrated set
   * - ``never_sends``
     - static logic 0 from reset: the same flags as ``quiet_after_cal``
   * - ``late_start``
     - quiet until 8-bit word 5000, late in the wait: trains to within one code
   * - ``polarity_swap``
     - P and N swapped on the board and the polarity bit set: trains to within one code
   * - ``large_h1``
     - h1 larger than half the eye (finding R1)
   * - ``stuck_coarse``
     - a stuck coarse code (case S2)
   * - ``rail_cut``
     - runs cut by the DAC's rail (finding R2)
   * - ``cal_fail``
     - a calibration that can't succeed
   * - ``no_h1_code``
     - no error-free h1 code
   * - ``lock_timeout``
     - PRBS31 sent to the PRBS7 check, so the reference never locks
   * - ``prbs31_injected``
     - PRBS31 with 48 injected errors, counted exactly by phase and class
   * - ``registers``
     - register access
   * - ``reset``
     - fails on any unknown output bit
   * - ``cdr_registers``
     - decode of every code through the override, data-code offset, edge trim, freeze, and
       the words from a sample to the code that it moves (4, at most 4)
   * - ``cdr_start_0`` to ``cdr_start_7``
     - clocked model at tt from eight clock phases a quarter UI apart: locked, trained, no
       error over the 128 words after done, and the sampling phase within half a UI of where
       the clock lock left it
   * - ``cdr_ppm_plus``, ``cdr_ppm_minus``
     - the same at ss with the transmitter 200 ppm fast and slow, and the frequency term
       within 25 % of the offset
   * - ``cdr_jitter``
     - ss, 1 ps rms random jitter: no error at the mask at 80, 40 and 10 MHz (0.1 UIpp),
       4 MHz (0.25 UIpp) and 400 kHz (2.5 UIpp), then the amplitude raised to the first error
   * - ``tap_over_cursor``
     - listed miss: h0 40 mV and h1 70 mV

With the polarity bit clear, a swapped board ends with h1_fail on all four slicers. In
``tap_over_cursor`` the logic trains 23 codes off without a flag, because the coarse step locks
onto the pattern one UI late. The case stays in the bench as a listed miss. The channel's h1 is
7 to 13 mV.

At two of the start phases, ``cdr_start_0`` and ``cdr_start_4`` (clock at 0 and 62.5 ps, the
same phase modulo one UI), the loop once slipped one UI at the end of the coarse sweep. A few
dirty codes past the end of the run the slicers gave a second clean run of the pattern one bit
early, whose words all voted early, and the code walked from 13 to 41 in 30 words. The coarse
words now vote only within the sweep's first clean run of two codes or more, and both cases
pass (design notes).

The clock-recovery cases give the figures below, from the model (the bench run of commit
996e2a3). Each jitter tolerance is the largest amplitude that ran clean, held for whole jitter
periods, and the next step (1.2 times above 4 MHz, 1.25 times at 4 MHz and 1.5 times at
400 kHz) made the first error. At 400 kHz the loop's slew of one code a word limits it, and
above 10 MHz the eye does.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - mean code at tt, clock phase 0 (``cdr_mean_code_tt``)
     - 9.74
   * - lock point over the eight start phases, modulo one UI (``cdr_lock_point_spread_codes``)
     - within 0.60 codes
   * - limit cycle, largest over the eight (``cdr_limit_cycle_codes``)
     - 7.05 codes peak to peak
   * - frequency term learned at +200 and -200 ppm, ss
     - +197.4 and -196.5 ppm
   * - sampling phase's largest move after the clock lock
     - 0.29 UI
   * - jitter tolerance at 80, 40 and 10 MHz, ss (mask 0.1 UIpp)
     - 0.62, 0.62 and 0.74 UIpp
   * - jitter tolerance at 4 MHz, ss (mask 0.25 UIpp)
     - 1.49 UIpp
   * - jitter tolerance at 400 kHz, ss (mask 2.5 UIpp)
     - 12.7 UIpp

The figure below follows the data interpolator's code through a bring-up at tt without and with
a transmitter 200 ppm fast (``make cdr-trace``, ``benches/cdr_trace.py``, commit 996e2a3 with
the tt case file and its interpolator table from the block runs).
After calibration and the wait the loop pulls in within about 20 words and locks. At 200 ppm
the integrator learns the rate during the clock lock (about 390 words), and the code then falls
by 0.205 codes a word through the h1 search and beyond. The frequency term swings by 7 and 8
units (6.7 and 7.6 ppm) within a limit cycle after done. The flat stretch in the upper trace is
the end of the coarse sweep, where no word votes and the frequency term alone turns the phase.

.. image:: cdr_trace.png

The figure below traces one bring-up in Icarus against the model at tt (the tt case file, seed
1, PRBS7), from ``make training-trace`` (``benches/training_trace.py``) with the RTL and harness
of commit 8ba0033. This side has no clock, so the harness gives the edge samples at random and
the clock recovery's code moves nothing. Calibration trims each slicer in turn while the other
phase is parked at a rail, and the edge slicer last (words 453 to 565, the four codes at 0). The
sequencer then waits 21 words for transitions (words 565 to 586) and 130 words for the clock
recovery to lock. The coarse search sweeps +c and -c from the trims and stops 4 dirty codes past
its run, and after the lock the fine search sweeps every slicer and ends at word 4076 with the
codes at +1, +6, +6 and -10. The model's centre for po is +7, so po ends one code under it,
within the one code that the logic bench allows.

.. image:: training_trace.png

Logic layout
------------

``rx_logic`` goes through the stock OpenROAD flow for ASAP7 (``$FLOW_HOME``) by one script,
``flow/run.sh``, which runs the flow to its end with ``flow/config.mk`` and then times the
routed layout with its extracted parasitics in one OpenROAD session a corner (``flow/sta.tcl``:
slow, fast and typical Liberty, each alone, with the same SDC). Before routing, the placed design
with its clock tree is timed the same way at the slow and fast corners, with parasitics estimated
from placement. If a setup or hold slack is negative there, the logic is not routed. Synthesis
maps at the slow corner, and timing repair sees the slow and fast corners together with 10 ps of
hold margin.
Timing is repaired once the clock tree is built, after the SDC is read again, because the
register port's budgets count from the tree's arrival at the ck_word port. The flow bench
(``benches/flow.py``, ``signoff sim signoff/moori.toml flow``) prints the figures below from the
flow's own reports and fails when one is missing or can't be read. It prints ``routed = 1``
after a route. A design stopped before routing gets ``routed = 0`` and the slack and derate of
the placed design under the routed figures' names, so its timing rows fail with a figure and its
router violations have no value.

The flow runs one thread a core (``NUM_CORES`` is the machine's core count unless
``FLOW_THREADS`` is set), because fewer threads save little CPU and take several times as long.
On a loaded machine a whole flow run cost 3,062 CPU s with one thread and 3,193 CPU s with two.

The SDC (``flow/rx_logic.sdc``, in ps and fF) holds these constraints:

.. list-table::
   :header-rows: 1

   * - what
     - constraint
     - reason
   * - ck2
     - 500 ps clock at the ck2 port
     - the slice's ck2_logic, 2 GHz
   * - ck_word
     - generated from ck2, edges 2, 6 and 10 (2000 ps), on the gate behind its register
     - the gearbox divides ck2 by four on falling edges
   * - d
     - input delay 140.3 ps (min) and 158.2 ps (max) from ck2's rising edge at the port
     - the transistor lane's delays from ck2_logic's rise to d at ff and at ss 105 C (review
       S1). The propagated clock adds the tree's latency to the falling-edge capture flops,
       which leaves about 90 ps for setup and 390 ps for hold.
   * - packed_word to rx_word
     - setup multicycle 2 and hold multicycle 2, both from the launch clock
     - the gearbox loads the packed word two ck2 periods before ck_word takes it, and the
       next word leaves a ck2 period after that capture
   * - register port
     - 800 ps outside (40 % of the word period), from ck_word at the port
     - the host runs on the forwarded ck_word
   * - DAC codes and cal_short
     - at most 2000 ps, no hold check
     - static analog inputs, trained codes settle for several words before they count
   * - rst_n
     - at most 500 ps to the synchronisers, no hold check
     - asynchronous assertion, synchronised release in each domain
   * - derate
     - 0.95 early and 1.05 late on cell and net delays
     - 5 % on-chip variation at every corner

The figures below come from the routed logic in the clean-clone sign-off run of commit 9f4afe3,
whose flow bench took 3,480 CPU s with eight threads. Its timing gate saw 46.2 / 27.9 ps (setup /
hold) at the slow corner and 69.7 / 10.6 ps at the fast corner before routing, in 41 CPU s. The
interpolator lines and their complements have their own bound of 900 ps from the word clock's
edge at the ck2 pin, which the logic bench's loop delay takes as their clock-to-output. The
kit's slow corner is SS at 0.63 V and 100 C, and its fast corner FF at 0.77 V and 25 C.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - limit
   * - worst setup slack
     - 43.4 ps
     - 66.6 ps
     - at least 0
   * - worst hold slack
     - 42.5 ps
     - 11.3 ps
     - at least 0
   * - detailed router violations
     - 0
     -
     - 0
   * - on-chip-variation derate
     - 5 %
     - 5 %
     - at least 5 %

The setup slack fell from the 84.3 and 192.4 ps of the former constraints (d 12.5 to 31.5 ps
after ck2's rise, captured 250 ps later) because d now arrives 140.3 to 158.2 ps after the rise
of ck2_logic and is captured on its falling edge, so the input paths into the gearbox set it.

The routed logic holds 10,807 standard cells (fill and tap cells left out) in 1342 um² of
cell area, 40 % of its core, the clock-recovery loop and the decode of every DAC and
interpolator line included. Its power at the typical corner is 6.22 mW, with ck2 at
2 GHz, ck_word at 500 MHz, d at an activity of 0.5 and every other input at OpenSTA's default
activity, so it is an estimate. The flow's ``make lvs`` fails as installed, so no LVS
was run on the logic, and no DRC was run beyond the detailed router's own check. The layout
below is drawn by KLayout from the flow's GDS (``make flow layout-png``; M2 blue, M3 red, M4
green, M5 orange, M6 purple).

.. image:: rx_logic_layout.png

The layout fault (``tests/faults/flow_d_delay_from_demux_clock.patch``) counts d's input delays
from the rise of the slice's demux clock instead of ck2_logic's, which adds 125 ps to both. The
placed design then fails setup from d into the gearbox (-61.9 ps at slow in the clean-clone sign-off run of commit 9f4afe3),
the logic is not routed, and the ``flow_setup_slow`` row fails. The patched copy's flow bench
took 344 CPU s with two threads before the edge path moved the input delays.

Beyond the specification
------------------------

The channel's loss can grow well past the specification's 14 dB at 8 GHz. At ss 105 C the
model's eye falls to 40 mVppd at 28.1 dB, and one transistor lane at 28 dB confirms it
(``benches/channel_reach.py``, ``make channel-reach``). The table and plot are generated by
that bench.

.. include:: channel_reach.rst

.. image:: channel_reach.png
