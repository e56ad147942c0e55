Design review
=============

The plan was reviewed against the specification before design work (findings R1 to R8), and
a second reading of the plan added five cases (S1 to S5). This table keeps each finding with its failing
case, its severity, the fix and the test or run that covers it. Where the part that would
cover a finding is not built yet, the row says so and names the bench that will cover it.
Every part not built yet also stands in ``signoff/pending``.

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
     - Not built yet. The logic bench will carry a case with h1 larger than half the eye,
       trained to within one code of the model's centre (pending row ``logic``).
   * - R2
     - The DAC was budgeted to h1 alone, and a fixed-current step shrinks at ff, so the far
       edge of the error-free run (about 169 mV) lies beyond the reach.
     - blocks training at ff
     - Step tracks the slicer's gm through a replica bias, reach sized at ff 0 C, and a run
       cut by a rail is centred on its visible part.
     - Partly open. The first-cut DAC mirrors a fixed 2 uA from bias_gen, and its step moves
       from 1.73 mV at ff 0 C to 3.23 mV at ss 105 C (slicer and DAC bench runs), so the reach
       at ff 0 C is about 117 mV. The lane measures the step at its own corner
       (``dac_step_mv``). The slicer bench will print step and reach at every corner, and the
       logic bench will carry a run cut by the rail (pending rows ``slicer_bench``,
       ``logic``).
   * - R3
     - The model's sampling phase left out the clock buffer's insertion delay, up to 0.6 UI.
     - blocks prbs_corners at ss
     - The sampling delay is taken from the bench's clock pins through clock_buffer with its
       real load, at each corner.
     - The lane runs the clock path through rx_slice at its corner and places the clock on
       the pulse response's best phase less that delay (``clock_insertion_ps``: 14.6 ps at
       tt, 16.8 and 17.8 ps at ss 0 and 105 C, 12.6 ps at ff). The model bench will print it
       too (pending row ``model_bench``).
   * - R4
     - 175 UI less the channel, the latency and a word leaves only 105 to 121 bits.
     - blocks the bits rows
     - 240 UI, comparing only bits that left the demux after 48 UI of start-up at the pad.
     - The lane's ``prbs_bits`` (rows prbs_typical_bits and prbs_corners_bits): 160 bits at
       every corner.
   * - R5
     - 45 + 12 + 5 ps closed the unrolled tap's loop with 0.5 ps to spare.
     - risks prbs_corners at ss
     - Slicer design target 40 ps at 20 mV, a duty-cycle allowance and 5 ps of margin.
     - The slicer's resolve time was run at 10 and 20 mV at ss 0 C and 105 C while it was
       designed (36.0 ps at 20 mV, 38.5 ps at 10 mV, ss 105 C). The slicer bench that will
       hold the row is not built yet (pending row ``slicer_bench``). The lane at ss 0 C in
       sign-off made no error in 160 bits.
   * - R6
     - At 0.665 V low-overdrive analog devices of this kit may be slower cold than hot.
     - risks the datasheet rows
     - The datasheet rows at the slow corner run at 0 C and at 105 C.
     - The locked rows' ``at = {temp = [0, 105]}``; every sign-off run takes both.
   * - R7
     - An NMOS calibration short has about 0.2 V of drive at a 0.45 V common mode, so the
       inputs are not shorted.
     - risks offset_after_trim
     - A transmission gate, with the transmitter idle during calibration.
     - rx_term's short is a transmission gate (about 40 ohm at ss in a block run). The lane's
       calibration step on transistors is not built yet (pending rows ``logic``,
       ``offset_bench``).
   * - R8
     - 128 draws of 22 transients is about 850 CPU s, and with V* = 200 mV a 150 mV load
       drop allows a peak gain of only 1.5 a stage.
     - minor
     - 32 draws on parallel workers, the transmitter stated as 0.5 Vppd open circuit, and
       V* at most 0.15 V.
     - ``tests/test_sizing.py`` checks the CTLE sizing at V* = 0.15 V. The offset bench and its
       CPU time are not built yet (pending row ``offset_bench``).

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
     - Not built yet (pending row ``review_s1_gearbox_edge``). The demux block runs give the
       delays the constraints need (table in the datasheet).
   * - S2
     - A coarse h1 code whose output is stuck at 0 passes the self-synchronising check, so the
       search can centre on a stuck run.
     - blocks bring-up
     - The coarse step fails a code whose words hold no transition, as the lock step does.
     - Not built yet (pending row ``review_s2_stuck_code``). The logic bench will carry the
       stuck case.
   * - S3
     - A transmitter idling at logic 0 leaves about 40 mV at the slicers through the
       calibration short, and offset calibration absorbs it.
     - blocks training
     - Idle is zero differential with the common mode driven, and the differential left at
       the slicer inputs with the short closed is limited.
     - Held for the plan. Block runs of rx_term and both CTLE stages with cal_short high:
       with the transmitter idle the differential left at the slicer inputs is under
       1e-7 mV at every corner; with it held at logic 0 it is -53 mV at tt and -76 mV at
       ss 0 C. The lane's pulse response uses the zero-differential idle. The offset bench
       will hold the limit (pending row ``review_s3_idle_limit``).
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
     - Run while the slicer was designed: the slowest was code 0 at every corner (27.0 ps
       at tt, 36.0 ps at ss 105 C), the extreme codes resolving faster. The slicer bench that
       will print it in sign-off is not built yet (pending row ``review_s5_resolve_codes``).
