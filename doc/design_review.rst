Design review
=============

The plan was reviewed against the specification before design work (findings R1 to R8), a
second reading of the plan added five cases (S1 to S5), a review of the first transistor
lane added seven more (L1 to L7), the wire-load study and margin work added W1 to W9, the
logic's flow added F1 to F6, a review of the built receiver found B1 to B5, a review of the
clock-recovery plan found C1 to C5, a review of the built clock recovery found D1 to D5, and a
review of the control-decode and second-tap plan found E1 to E5. C2, CI's cost, sits with the
B findings because it was taken first.
These tables keep each finding with its failing case, its severity, the fix and the test or
run that covers it. A finding that stays open stands in ``signoff/pending`` with its reason.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 35

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With both slicers of a phase on one code the tap is off, so with h0 = 60, h1 = 70 and
       25 mV of other ISI a self-synchronising check spreads the errors into every code and
       every slicer flags h1_fail.
     - blocks training and the PRBS rows
     - Coarse sweep of +c and -c with the select live, lock a free-running reference there,
       then a fine sweep classified by the reference's bits.
     - The logic bench's case ``large_h1`` (h0 = 60, h1 = 70 and 25 mV of other ISI) trains
       every slicer to within one code of the model's centre. With h1 larger than the cursor
       (h0 = 40) the coarse step locks one UI late, a listed miss of the same bench.
   * - R2
     - The DAC was budgeted to h1 alone, and a fixed-current step shrinks at ff, so the far
       edge of the error-free run (about 169 mV) lies beyond the reach.
     - blocks training at ff
     - Step tracks the slicer's gm through a replica bias, reach sized at ff 0 C, and a run
       cut by a rail is centred on its visible part.
     - The unit current now comes from a replica of the slicer's clocked tail (finding L1).
       The slicer bench's rows ``dac_step`` and ``dac_reach`` hold 2.58 to 2.73 mV and at
       least 193 mV at every corner, and the logic bench's case ``rail_cut`` centres runs cut
       by code 63 and -64 on their visible part and flags h1_fail on one under 17 codes.
   * - R3
     - The model's sampling phase left out the clock buffer's insertion delay, up to 0.6 UI.
     - blocks prbs_corners at ss
     - The sampling delay is taken from the bench's clock pins through clock_buffer with its
       real load, at each corner.
     - The model and lane benches run the clock path through rx_slice at their corner
       (``clock_insertion_ps``: 14.9 ps at tt, 17.2 and 18.4 ps at ss 0 and 105 C, 12.9 ps at
       ff), and the lane places the bench clock at the model's best phase less that delay.
       The lane's PRBS rows are met at every corner with the model's phase.
   * - R4
     - 175 UI less the channel, the latency and a word leaves only 105 to 121 bits.
     - blocks the bits rows
     - 240 UI, comparing only bits that left the demux after 48 UI of start-up at the pad.
       Since the lane's cost was cut it runs 184 UI and starts comparing 16 UI after data
       reaches the pads, which leaves 17 or 18 words.
     - The lane's ``prbs_bits`` (rows prbs_typical_bits and prbs_corners_bits): 144 bits at
       every corner and 136 with doubled wire in the clean-clone sign-off run of commit
       ea652f3.
   * - R5
     - 45 + 12 + 5 ps closed the unrolled tap's loop with 0.5 ps to spare.
     - risks prbs_corners at ss
     - Slicer design target 40 ps at 20 mV, a duty-cycle allowance and 5 ps of margin.
     - The slicer bench prints the resolve time at 20 and 10 mV at every corner (row
       ``slicer_resolve``: 36.0 and 38.6 ps at ss 105 C, 32.8 and 35.0 ps at ss 0 C). The
       lane at ss_cold makes no error in 160 bits.
   * - R6
     - At 0.665 V low-overdrive analog devices of this kit may be slower cold than hot.
     - risks the datasheet rows
     - The datasheet rows at the slow corner run at 0 C and at 105 C.
     - The locked corners ``ss`` (105 C) and ``ss_cold`` (0 C) on every datasheet row. The
       slicer is slower hot (36.0 against 32.8 ps at 20 mV), and the eye is smaller hot.
   * - R7
     - An NMOS calibration short has about 0.2 V of drive at a 0.45 V common mode, so the
       inputs are not shorted.
     - risks offset_after_trim
     - A transmission gate, with the transmitter idle during calibration.
     - rx_term's series switches and its short of the CTLE inputs to the centre tap are
       transmission gates, 61 and 369 ohm at ss 105 C in the front-end bench. The offset bench
       runs the calibration's steps on transistors through the real front end with cal_short
       high and the transmitter idle (row ``offset_after_trim``, see W3).
   * - R8
     - 128 draws of 22 transients is about 850 CPU s, and with V* = 200 mV a 150 mV load
       drop allows a peak gain of only 1.5 a stage.
     - minor
     - 32 draws on parallel workers, the transmitter stated as 0.5 Vppd open circuit, and
       V* at most 0.15 V.
     - ``tests/test_sizing.py`` checks the CTLE sizing at V* = 0.15 V. The offset bench runs
       32 draws, one deck per draw for all eight calibration steps, on parallel workers. Its
       runs of ``benches/offset.py`` on a loaded machine took 823 CPU s at ss 105 C and
       1090 s at ss 0 C (8 ps time step on SS), and 3248 s at tt, where the step must stay at
       1 ps. Sign-off runs it at the two slow corners only.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 35

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The demux changes d on the rising edge of ck2, which is where a gearbox would capture
       it, so flops behind a 60 ps clock tree can take either word.
     - blocks the logic at some corners
     - The gearbox captures d on the falling edge of ck2, and the flow is constrained with
       the ck2-to-d delays measured on the transistor lane at ss and ff.
     - ``rx_logic`` captures d on ck2's falling edge, and the timing bench gives the margin
       from d to that edge (222 ps or more). The lane prints the ck2-to-d delays (12.5 to
       31.5 ps over the corners), which are d's input delays in ``flow/rx_logic.sdc``. The flow
       bench times them on the routed logic at the slow and fast corners (rows
       ``flow_setup_slow`` to ``flow_hold_fast``).
   * - S2
     - A coarse h1 code whose output is stuck at 0 passes the self-synchronising check, so the
       search can centre on a stuck run.
     - blocks bring-up
     - The coarse step fails a code whose words hold no transition, as the lock step does.
     - The logic bench's case ``stuck_coarse`` trains within one code with the -h1 slicers
       stuck at 0 below their clean runs, and the logic fault that lets a word with no
       transition pass the coarse step is caught by it.
   * - S3
     - A transmitter idling at logic 0 leaves about 40 mV at the slicers through the
       calibration short, and offset calibration absorbs it.
     - blocks training
     - Idle is zero differential with the common mode driven, and the differential left at
       the slicer inputs with the short closed is limited.
     - The front-end bench's row ``idle_residual`` (at most 1 mV), now with the transmitter
       at static logic 0 and sending PRBS7 through calibration: at most 0.012 mV (ss 105 C).
       The model bench's pulse response uses the zero-differential idle, and the
       logic bench's model idles at zero with cal_short high.
   * - S4
     - Eye width counted a phase open wherever the lowest 1 was above the highest 0, though
       the slicer's thresholds stay where training put them.
     - overstates eye_width
     - Each class's threshold is held at its value at the sampling phase, and the width is
       the continuous span around that phase where every 1 is above it and every 0 below.
     - Fixed in the lane's eye measurement; ``test_eye_width_holds_threshold_fixed`` gives
       0.5 UI where the old definition gave 1 UI.
   * - S5
     - Resolve time measured at code 0 and zero input can pass while the codes in use, with
       the DAC current on one node, resolve slower.
     - risks slicer_resolve
     - Measure 20 mV either side of the actual threshold at code 0 and at both extreme
       codes, after an opposite decision, and print the slowest.
     - The slicer bench's ``resolve_ps`` is the slowest of codes 0, -64 and +63, either
       sign, each after an opposite decision (row ``slicer_resolve``).

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 35

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - The DAC's unit current followed iref, so at each corner's own common mode the step was
       1.97 mV at ff 0 C and 3.26 mV at ss 105 C, and the reach at ff 0 C about 135 mV.
     - blocks training at ff
     - The unit current comes from a replica of the slicer's clocked tail, plus a share of
       iref less an rvt copy that cancels the slicer's higher gain when cold.
     - Slicer bench rows ``dac_step`` and ``dac_reach`` at every corner: 2.58 to 2.73 mV
       and 193 mV or more.
   * - L2
     - Block figures in the datasheet came from design runs that the project does not keep.
     - blocks the datasheet
     - Slicer, front-end and timing benches, and the model bench's block runs.
     - ``benches/slicer.sp``, ``benches/frontend.sp``, ``benches/timing.py`` and the model
       bench in sign-off. Each datasheet table names its bench.
   * - L3
     - The lane's codes came from the bench's own pulse response, with no mismatch, so the
       PRBS rows proved nothing about training.
     - blocks prbs_corners and training
     - The lane trains rx_logic in Icarus on the model of its own corner, with the seed-1
       draw on all four slicers, and runs the transistors with those codes.
     - The locked row ``training``, now read from the lane bench at every corner, and the
       lane's PRBS rows at every corner.
   * - L4
     - The eye width held each class's threshold at the middle of its opening.
     - overstates eye_width
     - Each class's threshold is the one the trained codes set on that phase's slicer.
     - ``tests/test_measure.py`` eye-width tests, and the lane's ``eye_width_ui``.
   * - L5
     - The pad delay came from PRBS7's first fall, and the alignment accepted any start, so a
       PRBS9 reference gave 8.5 UI of latency where 10.5 was right.
     - risks latency
     - The pad delay comes from correlating the pad differential with the sent levels, and
       the comparison only accepts starts whose latency lies within one word of the newest
       bit's sampling instant.
     - ``tests/test_measure.py`` and ``tests/test_lane.py`` cases with a pattern whose first
       fall sits elsewhere than PRBS7's, and the lane's ``latency_ui``.
   * - L6
     - The first demux stage sampled the even stream at its transition, 2 ps of margin at tt
       and -8.5 to -15.5 ps at ss with doubled wire, from a delay line that moved 44 to 80 ps.
     - blocks prbs_corners at ss and the wire-load study
     - Retimers on the 8 GHz clocks ahead of the demux, ck4o and ck2 half an 8 GHz period
       after ck4e, no delay line.
     - Timing bench row ``timing_margin`` (at least 5 ps): 27.6 ps or more at every corner,
       12.6 ps at ss with doubled wire.
   * - L7
     - The DAC step behind the lane's h1 code was measured at a fixed 0.525 V common mode, 8
       to 14 % off at tt and ff.
     - risks model_agreement
     - Every threshold is measured at the corner's own front-end common mode (0.52 to
       0.63 V).
     - Slicer bench and the model bench's block runs. The model's eye is within 0.8 to 3.8 %
       of the lane's at every corner (row ``model_agreement``).

Crossed corners
---------------

The locked corners pair the slow process with high resistors and the fast one with low.
``make crossed`` runs the front-end, slicer and timing benches and the model outside CI at the
crossings that the specification's ranges allow: ss 0 C 0.665 V and ss 105 C 0.665 V with
resistors -20 % and capacitors -10 %, and ff 105 C 0.665 V and ff 0 C 0.735 V with resistors
+20 % and capacitors +10 %. The slicer bench (DAC step, reach and resolve time) and the timing
bench held every row there. The front-end bench found the CTLE's load drop at 165 mV (ff 105 C)
against the 150 mV headroom budget, and the stage peak gains at 1.54 and 1.42 (ss 105 C,
resistors -20 %) against 2, both because the tail currents are mirrored from a fixed reference
while the loads spread. The model on the pulse responses there still gives at least 106 mVppd
of eye. Both misses stand in ``signoff/pending`` (``crossed_corners_frontend``), and the CTLE
is unchanged.

Wire-load study and margins
---------------------------

Nothing analog is drawn, so every local net carries an estimated 0.15 fF, and the study
(``make wire-study``, ``doc/wire_load_study.rst``) runs every bench with it doubled. This
review of the margins found W1 to W9.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 35

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - The unrolled tap's loop (R5) had no measured slack: nothing showed that the other
       phase's sel settles before this phase's decision reaches the select latch.
     - risks prbs_corners
     - The timing bench measures it, with sel counted as settled at 80 % of its swing.
     - Timing bench row ``loop_slack`` (at least 5 ps): 33.9, 27.6, 24.1 and 39.7 ps at tt,
       ss 0 C, ss 105 C and ff, and 18.9 ps or more with doubled wire (wire-load study).
   * - W2
     - The select latch's output comes 57 to 59 ps after its clock at ss 105 C with doubled
       wire, against a 62.5 ps half period, because its NMOS followers stop a threshold below
       vdd.
     - none, the deadline was wrong
     - The deadline is the other phase's decision, 34.6 ps or more after its clock, not the
       half period. A full-swing latch gained 3 to 4 ps of loop slack but cost the retimer
       stage 6.5 ps of setup margin, so the followers were kept.
     - Timing bench ``loop_slack_ps`` and ``margin_ps`` at both loads, and the lane at every
       corner with doubled wire (wire-load study).
   * - W3
     - The residual offset after trim had no bench.
     - blocks offset_after_trim
     - The offset bench: 32 seeded draws, rx_train's successive approximation on transistors
       through the front end with cal_short high, the residual bisected at the trimmed code,
       and the logic's calibration on the model with each draw's offsets.
     - Rows ``offset_after_trim`` and ``offset_logic_agreement`` at ss 0 and 105 C, with the
       stretch row ``offset_before_trim`` beside them.
   * - W4
     - The DAC settles in about 225 ps after a large code change, so a bench that decides one
       clock period after the change returned trims up to 13 codes off.
     - risks offset_after_trim
     - The offset bench decides in the third period after each change. rx_train waits five
       words.
     - Offset bench, ``rtl_disagreements`` 0 at ss 0 and 105 C and at tt.
   * - W5
     - Only one circuit fault was planted, and none aimed at the DAC's weights.
     - blocks the faults
     - ``tests/faults/dac_coarse_bit_halved.patch`` draws both bit-5 units with bit 4's two
       fins, so bit 5 weighs 16 units.
     - Caught by the slicer bench's ``dac_reach`` row: 132.2 to 137.8 mV over the four corners
       against 150 (slicer deck runs on a patched copy).
   * - W6
     - The receiver's tolerance to the transmitter's common mode, supply ripple and clock
       duty cycle was never run.
     - risks prbs_corners
     - None needed.
     - ``make tolerances``: 0 errors in 160 bits at ss 105 C and ff 0 C with the common mode
       at 0.40 and 0.50 V, 20 mVpp at 500 MHz on the supply, and 45 and 55 % duty.
   * - W7
     - The lane bench cost 484 to 503 CPU s a corner in the sign-off run against a goal of
       300 s.
     - CI time
     - The block runs keep only the devices they need and the lane compares its 160 bits
       from 16 UI after data reaches the pads, 0.72 of the former cost.
     - Lane ``cpu_s`` in the sign-off run. The goal is still missed after three recorded
       attempts (``doc/design_notes.rst``) and stands in ``signoff/pending``.
   * - W8
     - The timing bench's window search moved the first demux stage's offsets by 3 to 6 ps
       at ss 105 C with doubled wire when the recorded clocks moved by 0.2 ps.
     - risks timing_margin near its limit
     - Not fixed. The smallest margin, 11.7 ps at that corner, stays clear of the noise.
     - Pending row ``timing_window_noise``.
   * - W9
     - At ff 0 C the offset bench trims the two largest offsets of the 32 draws (about
       -70 mV, trims 23 to 25) two to three codes short: residual 6.6 mV (7.4 mV with doubled
       wire), and one draw's logic trim on the model lands more than a code away. The
       calibration deck and the residual harness disagree by about 5 mV there, likely the
       DAC still settling two periods after a coarse-bit change in the bench, while rx_train
       waits five words.
     - outside the offset rows' corners, risks offset_after_trim at ff
     - Not fixed. A longer settling wait in the bench costs a third more CPU at every corner.
     - Wire-load study, offset bench at ff. Pending row ``offset_bench_ff_settling``.

Logic flow
----------

Taking ``rx_logic`` through the stock OpenROAD flow changed the word clock's structure in the
RTL and added constraints. These findings were met on the way, each with a failing run of
``flow/run.sh`` (``doc/design_notes.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 35

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - ck_word was ``slot[1]``, which also fed the gearbox counter, so the word clock's net
       carried data into the ck2 domain.
     - blocks the flow
     - A register of its own for the word clock, toggling on itself so that synthesis does not
       merge it with ``slot[1]``.
     - Logic bench (13 cases, unchanged results) and the flow bench.
   * - F2
     - Clock tree synthesis crashed with the generated clock on the inverter behind the
       register, and on the register's QN, once the flow cloned clock inverters.
     - blocks the flow
     - ck_word leaves through a gate that holds it low in reset, and the clock is created on
       that gate.
     - Flow bench: the flow runs to its end.
   * - F3
     - Placement's buffer on the ck_word port made the tree builder skip the word clock, so one
       gate drove 817 clock pins in 3.4 ns.
     - blocks setup at the slow corner
     - ``flow/pre_cts.tcl`` removes that buffer before the tree is built.
     - Flow bench, ``flow_setup_slow``.
   * - F4
     - The packed word's hold into ``rx_word`` was checked at the capture edge, -415 ps at the
       slow corner, and 685 hold buffers left -274 ps.
     - blocks hold
     - Setup and hold multicycles of 2 from the launch clock, from the gearbox's loading
       order.
     - Flow bench, ``flow_hold_slow`` and ``flow_hold_fast``.
   * - F5
     - The register port's budgets counted from the ideal clock edge, while the host's clock is
       ck_word at the port, about 320 ps later at the slow corner.
     - risks the host interface
     - Budgets count from ck_word at its port (``-reference_pin``), and hold repair delays the
       inputs.
     - Flow bench, ``flow_hold_fast``.
   * - F6
     - The flow costs about 2500 to 3200 CPU s, most of it in the detailed router, and CI ran
       it twice (the rows and a layout fault that stopped the router after two passes).
     - CI time
     - Pin access was cut to seconds by padding the cells. The layout fault is now a
       constraint slip caught by a timing gate before routing (finding C2), so the route runs
       once in CI.
     - Flow bench in the sign-off run, and the fault ``flow_d_delay_from_demux_clock``. The
       flow took 2,527 CPU s in the clean-clone sign-off run of commit 4d10a17, and the whole
       run came within its budget there (finding E4).

Review of the built receiver
----------------------------

The signed-off receiver was read again as a whole (netlists, logic, benches and documents),
with one operating-point run of the front end at ss 105 C. The review found B1 to B5, which
change the front end, the sequencer, the latency's definition and the lane's measurements.
C2 comes from the review of the clock-recovery plan and is taken here because that plan needs
CI's cost brought down first. The sign-off figures below come from the clean-clone sign-off
run of commit ea652f3 (schematic unless named).

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 35

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - Offset calibration worked only if the far end idled at zero differential. The short
       across the pads passed 23 % of the line, so a transmitter sending PRBS7 through
       calibration left about ±69 mV at the slicers and the trims followed the pattern, and
       one that waited for calibration to end left every coarse word flat, so every slicer
       flagged h1_fail.
     - blocks bring-up in any real link
     - ``rx_term`` cuts the pads off the CTLE with series transmission gates while
       ``cal_short`` is high and ties both CTLE inputs to the termination's centre tap. After
       calibration the sequencer waits for 16 words with transitions (1024-word time-out,
       ``wait_timeout``) before the h1 search, and reports ``calibrated``.
     - Front-end bench row ``idle_residual`` with the transmitter at static logic 0 and
       sending PRBS7 (at most 0.0122 mV, at ss 105 C with static logic 0, rms 0.026 mV there). Logic bench cases ``sending_through_cal`` (PRBS7 from reset,
       every slicer on the model's centre), ``quiet_after_cal`` and ``never_sends``
       (``wait_timeout``, no h1_fail), ``late_start``, all with a leak of 1e-2. The offset
       bench sends static logic 0 through calibration (residual after trim 4.169 mV at ss 105 C and 4.087 mV at ss 0 C, no draw more than a code from the logic's trim). The former RTL fails
       ``quiet_after_cal`` with h1_fail on all four slicers.
   * - B2
     - The idle residual row could not fail: with a zero-differential idle the residual is 0
       whatever the short does. A static logic 0 left -53 to -76 mV at the slicers.
     - the row guarded nothing
     - The row drives the transmitter at static logic 0 and with PRBS7, limit 1 mV unchanged,
       and prints the residual's rms and the leak ratio beside it.
     - Front-end bench at every corner (at most 0.0122 mV, at ss 105 C with static logic 0, rms 0.026 mV there). A copy with the series gates replaced by
       wires read 135 mV static and 203 mV rms at tt, and the former rx_term 54.8 mV and
       116 mV, so the row now fails on a front end that leaks.
   * - B3
     - The eye was read at ideal odd-phase instants, the even clock's plus one UI, so a 45 or
       55 % duty cycle moved the odd samples by 6.25 ps while the width read its nominal
       value.
     - overstated eye_width
     - The lane records ck and ckb at the slicers and reads each bit at its own phase's edge.
       It prints the height and width of each phase and the ckb insertion delay, and the
       locked eye rows read the worse phase.
     - Lane rows ``eye_height`` and ``eye_width`` (worse phase 251.8 mVppd at ss 105 C and 0.892 UI at ss 0 C, where the odd phase is the narrower). A lane at tt with a 45 % duty
       cycle moved the odd instants 6.22 ps early and the odd width from 0.957 to 0.864 UI
       while the even width stayed at 0.957 UI. ``tests/test_lane.py`` reads a synthetic
       45 and 55 % clock.
   * - B4
     - Latency was taken to the ck2 edge that launches the byte, while rx_logic captures it
       4 UI later: 11.95 + 4 = 15.95 UI at ss against 16, and 16.05 UI in the duty-cycle runs.
     - hid a missed row
     - Latency is taken to the capture edge. The divider makes ck2_logic, ck2 inverted one
       8 GHz period late, which rx_logic runs on, so the capture comes 2 UI after the launch.
       The SDC's d input delays follow (140.3 to 158.2 ps from ck2_logic's rise).
     - Lane rows ``latency`` and ``latency_margin`` (at most 15 UI at every corner, 13.71 to 14.01 UI to the capture edge and 11.73 to 11.99 UI to the launching one).
       Lanes at ss with a 45 and 55 % duty cycle gave 13.89 and 14.08 UI. The timing bench
       checks the capture into the logic (setup 95.7 ps, hold 396.4 ps at ss).
   * - B5
     - The model's thresholds at the trained codes were never compared with the
       transistors'. A DAC step off by 10 % or an h1 code of the wrong sign left 0 errors and
       the eye agreement within 4 %.
     - risked training on other channels
     - After training, the lane bisects each slicer's threshold on transistors at its trained
       code with the seed-1 draw at the corner's own common mode.
     - Lane row ``threshold_agreement``, at most 3 mV at every corner (1.52 to 2.66 mV, the largest at ss 0 C).
   * - C2
     - The CI budget could not hold: lane 5 x 656 to 707, offset 1000 and 1164, model bench
       4 x 199 to 236, the flow twice, the DAC fault rerunning the model bench at every
       corner, about 15,000 CPU s in all.
     - CI would not land on a 2-core machine
     - No separate model bench in the rows (the lane prints training and the error rate),
       the model bench kept at tt for the DAC fault, timing at ss, ss 0 C and ff, the layout
       fault caught by a timing gate before routing, the lane's DAC block runs started at
       guessed thresholds and its run cut to 184 UI, the offset bench's bisection narrowed.
     - The sign-off report's CPU and the whole ``.ci/run`` under ``/usr/bin/time``
       (12,728 CPU s and 32.4 minutes on 8 cores for the clean-clone run of commit ea652f3, against
       9,000 CPU s and 30 minutes: lane 552 to 627 CPU s a corner, offset 854 and 1004, timing
       426 to 443, model bench 113, logic bench 308, flow 4006 with eight threads). With clock
       recovery the clean-clone run of commit e64b84c took 15,321 CPU s and 39.9 minutes on 8
       cores (lane 1,028 to 1,106 CPU s a corner, interpolator 243 to 251, offset 740 and 934,
       timing 317 to 333, model bench 369, flow 3468), against 10,500 CPU s. The clean-clone run
       of commit 4d10a17 took 8,438 CPU s (finding E4).

Review of the clock-recovery plan
---------------------------------

The plan for clock recovery was read by itself, by reading and arithmetic, before any of it was
built. Its findings are C1 to C5. C2 (CI's cost) is in the table above. The figures below name
their run: the logic bench and the cdr bench run rx_logic in Icarus against the model, the
interpolator bench and the lane run the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 35

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - At ss 0 C with 200 ppm the fine sweep holds every slicer outside its run for 380 to 880
       words. With only the frequency term turning the phase, an 18 ppm residual drifts 0.5 UI,
       a 1 UI slip breaks the locked reference, and every slicer flags h1_fail.
     - blocked training with any frequency offset
     - Once the reference locks, the phase detector takes its data bits from the reference. In
       the coarse sweep only clean words whose code continues the sweep's first clean run vote,
       and the sweep stops 4 dirty codes past its run. The integrator moves by at most 7.6 ppm
       over a limit cycle (``make cdr-trace``).
     - Logic bench cases ``cdr_ppm_plus`` and ``cdr_ppm_minus`` at ss: trained with 0 errors,
       the frequency term at +197.4 and -196.5 ppm, the sampling phase within 0.25 UI of its
       lock point after the lock. The first cut slipped one UI at +200 ppm at the end of the
       coarse sweep, and a later one at start phases 0 and 62.5 ps, on a second clean run past
       the first (design notes). The bench fails any case whose phase moves half a UI after
       the lock, and the cdr bench runs those two start phases.
   * - C3
     - An interpolator mixing 12 ps edges on phases 31.25 ps apart is not linear. At ff 0 C
       codes 0 to 7 shared 5.8 ps while codes 7 to 9 spanned 19.6 ps.
     - blocked the interpolator's step and the loop's dither
     - Sixteen resistor units mix the two selected slots on a node slowed to a 10-90 time of
       36.7 to 40.1 ps at the single-phase codes (27.96 ps at ff is the shortest over all
       codes, where the node swings less), then a self-biased restore brings it back to the
       rails.
       The bench measures each code at the slicers' clock pins through the clock buffer and its
       real load, so the buffer's code-dependent delay is in the step.
     - Interpolator bench rows ``interp_monotonic``, ``interp_largest_step`` and
       ``interp_spacing`` at every corner: largest step 2.30 to 2.42 ps, smallest 1.30 to
       1.56 ps, spacing error at most 0.35 ps.
   * - C4
     - With 6 words from a sample to the code it moves, a bang-bang loop lags a 1 UIpp, 4 MHz
       jitter by about 12 codes (23 ps) against a 28 ps half eye at ss 0 C.
     - blocked the jitter row at the slow corner
     - 4 words from a sample to its code (measured in the ``cdr_registers`` case), one code a
       word, and the mask of 0.1 UIpp from 10 to 80 MHz rising 20 dB a decade below.
     - Logic bench case ``cdr_jitter`` at ss with 1 ps rms random jitter: no error at the mask
       at 0.4, 4, 10, 40 and 80 MHz, and the tolerance printed at each (12.7, 1.49, 0.74, 0.62
       and 0.62 UIpp with the registered vote).
   * - C5
     - One snapshot of a dithering code cannot compare the model's lock point with the
       transistors'. The trained code is one point of a limit cycle of about 7 codes, so the
       crossing offset moves by up to 13.7 ps with where the run stopped.
     - left the model-to-transistor comparison empty
     - rx_logic's training on the model reports the mean code over whole limit cycles, and the
       lane runs both interpolators there with the trained DAC codes.
     - Lane row ``crossing_offset``, at most one code plus 4 ps (5.95 ps) at every corner:
       1.48 ps at tt (loop's mean code 53.36, lane at 53) and 0.44 ps at ss 0 C (9.83, lane at
       10), each from 32 to 38 even-to-odd crossings of the slicer input against the edge
       clock at the edge slicer (lane runs of the clock-recovery branch, schematic). The
       clean-clone sign-off run of commit e64b84c gave -0.04 to +1.83 ps over the four corners
       and +0.27 ps with doubled wire. Every edge vote there read late, so the edge slicer's
       aperture is not in the model (pending row ``cdr_aperture``).

Review of the built clock recovery
----------------------------------

The built clock recovery was read again with block runs of its edge path and bring-ups of
``rx_logic`` on the model. Its findings are D1 to D5. The logic bench figures below come from
its run on commit dbb424b (RTL in Icarus on the model, ``benches/logic.py --jobs 3``), the
"before" column from the same cases on the RTL of commit 49b6b02, and the lane figures from
lane runs of the aperture branch at tt and ss (schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 35

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - After training the phase detector kept comparing the edge samples with the
       free-running reference, so traffic, a restarted pattern or PRBS31 from the far end made
       every word vote at random, and a polarity bit set after done reversed every vote.
     - broke any link after bring-up
     - The reference feeds the detector during the fine sweep and its pick alone. After that
       the received words do, and the first 7 words of done, which still carry the sweep's
       last codes, do not vote.
     - Logic bench cases ``cdr_far_prbs31``, ``cdr_far_restart`` and ``cdr_far_swap``, each
       trained at ss with +200 ppm and held 4,000 words after the change. On the former RTL
       they failed with 3,088 and 179 sync errors and a phase that moved 2.98 and 1.41 UI,
       and the swap case slipped 0.88 UI. After the fix each holds 0 sync errors over the last
       3,903 to 3,936 words with the phase within 0.16 to 0.19 UI of where it stood. The swap
       case sets the polarity bit 32 words after the far end swaps, because both on the same
       word invert the reference and the edges together and the former RTL passed.
   * - D2
     - The edge slicer decides several ps after cke's mid-rail crossing, so at the model's
       code every edge vote read the later bit (``edge_late_share`` 1) while the crossing row
       read met, and the lane's eye was read 5 to 10 ps before the data slicers decide.
     - took every transistor clock-recovery figure off the lock point
     - A block run at each corner finds each slicer's aperture, the time after its clock's
       mid-rail crossing at which a 6.7 mV/ps ramp through its threshold flips its decision,
       both directions, for the edge slicer at its trim and a data slicer at its expected
       code. The model adds them to its sampling instants, and the lane reads its eye at the
       effective instants.
     - Lane row ``edge_votes`` (30 to 70 % late) at every corner. In the clean-clone sign-off
       run of commit 9f4afe3 the row was met at ss 0 C only (late shares 0, 0.18, 0.61 and 0),
       for two reasons. The swept phase table reads each code right after a step, 0.5 to 1.3 ps
       later than the same code held, and a noiseless lane held at the loop's rounded mean code
       reads every vote the same way unless the crossings straddle that one code. The lane now
       runs the table deck once more with the code of the first lock held, moves the table to
       it and trains again, and its edge interpolator plays the codes of the loop's limit cycle
       for the share of words the loop spent at each, while ck holds the rounded mean. In the
       clean-clone sign-off run of commit 4d10a17 (schematic) the late shares are 0.50, 0.46,
       0.46 and 0.54 at tt, ss 105 C, ss 0 C and ff, and 0.40 at ss with doubled wire, with
       the crossings -0.55 to +0.56 ps from the effective edge instant, and the row is met at
       every corner. The edge apertures are 6.92, 10.04, 9.44 and 4.76 ps. The crossing row,
       kept as it was, reads 6.37, 9.54, 9.16 and 4.04 ps (11.82 ps with doubled wire), so it
       is met at ff alone and stands in ``signoff/pending``.
   * - D3
     - The logic bench handed each sample to the logic at once and applied a new code on the
       next word clock edge, while on the chip a sample reaches the capture edge about 13 UI
       later and the interpolator settles after its lines move.
     - the loop's margins came from a faster loop than the chip's
     - The bench's analog side samples a word 13.05 to 13.33 UI before its capture edge (the
       lane's latency less 0.7 UI) and applies a code 900 ps after its word clock edge at the
       ck2 pin (the SDC's bound on the interpolator lines) plus 125 ps of settling. Outside the
       h1 search the vote comes from the packed word, a word earlier.
     - Logic bench figure ``cdr_loop_delay_words`` 3.93 words with the analog path (case
       ``cdr_registers``), the lock, ±200 ppm and jitter cases rerun with the delays in. The
       flow's timing gate failed the 500 ps bound first tried on the lines (-286.8 ps at the
       slow corner, the word clock's tree alone taking about 620 ps).
   * - D4
     - Lock was declared on a vote balance that admitted about 92 ppm unlearned, so at
       +200 ppm the frequency term stood at 57 % of the offset at the lock word.
     - risked a slip during bring-up with a frequency offset
     - Lock is declared only after five more balanced windows at the acquisition gain,
       once a window first balances. A wider bound (40) holds the lock once declared.
     - Logic bench cases ``cdr_ppm_plus`` and ``cdr_ppm_minus`` at ss print the term at the
       lock word and fail outside 10 % or 20 ppm: +194.5 and -202.2 ppm after 897 and 1,025
       words, against +114.4 and -137.3 ppm on the former RTL.
   * - D5
     - Bring-up with the mask's low-frequency jitter present from reset never declared lock.
     - blocked bring-up against a transmitter with ordinary wander
     - As D4, with the lock time-out at 2,560 words and the wait for transitions at 2,560.
     - Fifteen logic bench cases ``cdr_sj_reset_*``, the mask's sinusoidal jitter from reset
       at 80, 40, 10, 4 and 0.4 MHz on the tt, ss and ff case files, each locked, trained and
       error free. On the former RTL only ff at 0.4 MHz failed (lock lost by the end), so the
       failure at ss that the finding describes was not reproduced by these cases.

Review of the control-decode and second-tap plan
------------------------------------------------

The plan's control decode and second tap were read by themselves before they were built.
Their findings are E1 to E5. E3 and E4 belong to this release. E1, E2 and E5 belong to the
second tap, which is not built yet (``second_tap`` in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 35

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - Parking the other phase at full scale fixes the select latch but not an h2 pre-select,
       so calibration loses the slicer under trim.
     - would block bring-up with the second tap
     - Park the same-h1 partner at the code that hands the next decision back.
     - Not built: the second tap.
   * - E2
     - A two-bit class of PRBS7 rarely reaches the h1 search's minimum count per code.
     - would place the h2 codes badly
     - Minimum count scaled to the class's share, a minimum length on every run.
     - Not built: the second tap.
   * - E3
     - With the mask's jitter present from reset the frequency term swings about ±120 ppm at
       0.4 MHz, so a lock rule on the term at one word could never be met, and the 1,024-word
       time-out was shorter than one 0.4 MHz period.
     - a required bring-up case could not pass
     - Lock on the vote balance with the settling windows of D4. The term is judged at the
       lock word only with a plain offset, and the lock time-out is 2,560 words.
     - The ``cdr_sj_reset_*`` cases (the term at their lock words reads -26.7 to +125.9 ppm
       and is printed, not judged) and the ±200 ppm cases of D4.
   * - E4
     - The CI budget did not close: the lane's block runs alone cost about 330 CPU s, and the
       1,150-device budget needed about 140 devices out of the demux trees.
     - CI over its budget, at risk on 2 cores
     - Lane budget as block runs plus 0.04 CPU s per device and ns. The DACs lose their
       decode (85 to 32 devices), the interpolators their inverters (212 to 176) and the demux
       latches their keepers (50 to 30), so rx_slice holds 1,113 devices. The interpolator
       bench folds into the lane's phase-table run, the channel's bulk delay (24 UI) leaves
       the lane's transient, and the model bench trains at the best phase without a table.
     - The whole ``.ci/run`` on a clean clone of commit 4d10a17 under ``/usr/bin/time``:
       8,438 CPU s (user 8,254, system 184) and 22.2 minutes on 8 cores, within the plan's
       10,500 (11,557 for commit 9f4afe3 and 15,321 before the decode). Lane 606 to 643 CPU s
       a run (transient 299 to 320, phase table 155 to 164), flow 2,527, offset 435 and 479,
       timing 158 to 181 a corner, model bench 71, logic benches about 262. Besides the cuts
       above, the logic bench's harness and model lost about 40 % of their CPU with no result
       changed, and every bench runs with one OpenBLAS thread, where numpy had started a
       spinning thread on every core. The offset bench alone stays over its share (pending row
       ``bench_cpu_time``).
   * - E5
     - The timing and DAC budget rows did not close as sums with the second tap.
     - moderate
     - The timing row as the loop relation that the timing bench measures, and the DAC sum
       with the two-bit half eye.
     - Not built: the second tap. The decoded DAC's reach is now 162 to 167 mV (slicer bench,
       clean-clone sign-off run of commit 4d10a17), against the 197 mV that the second tap's
       sum asks.
