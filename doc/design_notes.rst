Design notes
============

Each note records a failure met while the first lane was built, with its cause and the fix.
The runs named are ngspice runs on the ASAP7 models at tt unless a corner is given.

Bring-up of the lane
--------------------

The lane was first closed with every leaf replaced by a behavioural stand-in
(``benches/standins``), then the leaves were swapped for transistors one at a time, and the
lane was run at tt after each swap (``python -m moori.lane --standin ...``).

.. list-table::
   :header-rows: 1

   * - step
     - blocks on transistors
     - errors / bits
     - eye height (mVppd)
   * - 0
     - none
     - 0 / 160
     - 65.2
   * - 1
     - rx_term
     - 0 / 160
     - 65.1
   * - 2
     - + bias_gen
     - 0 / 160
     - 65.1
   * - 3
     - + ctle_stage1
     - 0 / 160
     - 120.3
   * - 4
     - + ctle_stage2
     - 0 / 160
     - 245.0
   * - 5
     - + clock_buffer
     - 0 / 160
     - 245.0
   * - 6
     - + slicer and offset_dac (as a pair, because the stand-in DAC feeds current into the
       stand-in slicer's sense resistors, which the real slicer doesn't have)
     - 0 / 160
     - 244.8
   * - 7
     - + select_latch
     - 0 / 160
     - 244.8
   * - 8
     - + clock_divider
     - 37 / 160
     - 244.8
   * - 9
     - + demux_1to2 (every block on transistors)
     - 0 / 160
     - 244.8

Step 8 failed because the stand-in demux samples at its clock edge, while the real demux
decides 16 to 28 ps before it. The real divider delays ck4 by about 45 ps to centre the real
demux, so the stand-in sampled on the select latches' transitions. With the real demux in
step 9 the lane was clean again.

Lane bench
----------

XSPICE stand-ins did nothing at first
   The stand-ins' digital outputs never left zero. The XSPICE bridges and gates default to
   1 ns delays, longer than a UI. Every stand-in model now sets its delays in picoseconds.

The supply current was read as part of a data bit
   ``wrdata ... v(d7) -i(vdd)`` is parsed as one expression, so the file had one column too
   few and the reader refused it. The current is now a vector of its own (``let idd``).

A 2 ps maximum step ended the lane early with exit code 0
   With ``.tran 1p 15n 0 2p`` the run stopped at 9.66 ns, printed its completion and exited 0.
   The step stays at 1 ps, and every waveform is now checked to reach its run's stop time.

The run ended in "timestep too small" at its very last step
   The pulse deck stopped exactly on a source breakpoint. Every run now goes on 0.7 ps past
   its stop time.

The operating point of the whole slice failed at ss 0 C and ff
   Once every device carried junction areas, neither Sparse nor KLU, gmin or source stepping
   nor a 1 Tohm shunt found it ("trouble with node iref"). Every lane run now starts from zero
   (``uic``): the pulse leaves at 2.5 ns, after the line, pads and bias have settled, the
   clock delay is read after eight UI, the divider's reset is held for 600 ps with the clocks
   running, and no bit is compared before 48 UI after data reaches the pads (16 UI since the
   lane's cost was cut, see below).

The latency read 45 UI once runs started from zero
   The pad delay came from the first falling zero crossing of the pad differential, and a
   glitch of the zero start crossed first, so the delay came out 8 UI negative. The delay is
   now taken from the first fall after the data's level has reached the pad (20 mV).

ck2_logic's start-up edges stopped the word reading
   The first lane at ss with doubled wire failed with "the logic clock's period changes". The
   zero start leaves ck2_logic a falling edge at 116 ps, long before the divider's reset ends,
   and the check for a steady clock period refused it. Words are now read only at capture
   edges after the lane's start (16 UI after data reaches the pads).

The lane with clock recovery ran past its 30-minute time-out
   The first tt run with both phase interpolators and the edge path was stopped in its
   transient by the bench's 30-minute time-out. The slice now holds 1630 devices against 923
   (the interpolators 424 of them and the edge path 283), so a 3 ns stretch of the lane deck
   took 275 CPU s against 132 s before, with about the same number of time points (3695
   against 3415). A 4 ps maximum step took a third of the time points but garbled the clocks
   (21 V on ck) and ended early, as the 2 ps step did before. The bench's time-out is now 60
   minutes.

A step ceiling above 1 ps garbled the lane's waveform file
   We tried ``.tran 1p 11.6n 0 2p uic`` on the lane decks of commit f12ed8e at tt and ss,
   first with trapezoidal integration and then with Gear. Both took about 8800 time points at
   tt, where 15046 were counted at 1 ps for a 13.1 ns lane before, but the file showed ck
   swinging to 250 V and its last row jumped 2.8 ns to the stop time. The simulation itself was sound. With ``option interp`` ngspice
   writes one row on the 1 ps output grid for each time point it takes, so once it takes
   fewer points than the grid holds the time column runs ahead of the data. This is very
   likely what ended the earlier 2 ps run early and put 21 V on ck at 4 ps. The lane now
   runs with a 2 ps ceiling and writes the simulator's own time points, and the reader
   refuses a file whose rows lie further apart than the ceiling.

   The table compares the 2 ps run with the 1 ps run of the same deck (schematic, same
   trained codes, lane bench outside signoff).

   .. list-table::
      :header-rows: 1

      * - figure
        - tt, 1 ps
        - tt, 2 ps
        - ss, 1 ps
        - ss, 2 ps
      * - transient CPU (s)
        - 1004.9
        - 694.4
        - 961.9
        - 667.0
      * - errors / bits
        - 0 / 144
        - 0 / 144
        - 0 / 144
        - 0 / 144
      * - eye height (mVppd), even / odd
        - 245.03 / 246.95
        - 244.56 / 246.52
        - 252.15 / 252.24
        - 251.81 / 251.84
      * - eye width (UI), even / odd
        - 0.9521 / 0.9654
        - 0.9524 / 0.9653
        - 0.9042 / 0.9060
        - 0.9043 / 0.9058
      * - crossing offset (ps)
        - 1.483
        - 1.414
        - 1.841
        - 1.829
      * - latency (UI)
        - 13.8378
        - 13.8385
        - 14.0303
        - 14.0315
      * - energy (pJ/bit)
        - 0.13181
        - 0.13192
        - 0.11494
        - 0.11498

   The recorded clock edges (141 of them) moved by at most 0.14 ps at tt and 0.07 ps at ss,
   and ck2 to d by at most 0.03 ps.

   A 3 ps ceiling took the transient to 503.9 and 482.1 CPU s (6845 time points at tt) and
   moved the eye by up to 0.73 mV, but it moved the recorded clock edges by up to 0.32 ps at tt
   and the latency by 0.21 ps, more than the 0.2 ps that we allow a timing figure, so the
   ceiling stays at 2 ps.

Comparing 128 bits would have moved the eye
   The lane compares 144 bits, and its rows ask for 127. Cutting the run from 184 to 172 UI
   would keep 16 whole words at tt and ss, with the last capture 4.9 and 5.7 UI inside the
   stop and the next 3.1 and 2.3 UI past it, and would save about 6.5 % of the transient. The
   eye and the crossing offset read the same stretch, though. Reading the 1 ps runs only up to
   172 UI raised the tt eye height by 1.93 mV (the even phase by 2.45 mV) and the ss odd eye
   by 1.86 mV, and moved the crossing offset by 0.09 and -0.10 ps, because the worst patterns
   fell in the words cut off. The lane keeps 184 UI.

The model and interpolator benches repeated the lane's block runs, and a run cache was not kept
   In the clean-clone CI run of commit cc25f55 the interpolator deck ran twice at each corner,
   once in the interpolator bench and once for the lane's phase table (257 to 275 CPU s each),
   and the model bench at tt repeated the lane's pulse run, phase table and DAC block runs
   (about 406 CPU s). We tried a run cache in the build folder, keyed by a digest of each deck
   with its included files, the simulator and the OSDI model, and locked per key so that one
   bench simulated while another waited. With the cache filled by the model bench at tt, the
   lane at tt cost 696.5 CPU s with the same figures, the model bench cost 13.1 CPU s and the
   interpolator bench read its run back in 0.3 CPU s. It was not kept, because our benches
   share no results: a bench's figures must come from the simulations that the bench itself
   ran, and the interpolator bench would then print figures that no run of its own made. Each
   bench simulates its own block runs again.

The lane still costs about 1,000 CPU s a corner at the 2 ps ceiling
   ``signoff sim signoff/moori.toml lane`` (schematic, 2 ps ceiling) met every lane row at tt
   and ss. The bench cost 1078.3 CPU s at tt, 1053.9 at tt with doubled wire, 990.3 at ss and
   1017.6 at ss with doubled wire. Of the tt run, the transistor lane took 651.4 CPU s, the
   phase table 260.2, the DAC block runs 94.7, the thresholds 36.9, the pulse run 23.1 and the
   training in Icarus 13.5. A 2 ps ceiling alone gives 5,800 time points over 11.6 ns, and the
   rest of the 8,805 are taken below it, so what is left follows devices times simulated time,
   as before. The lane's share of 600 CPU s is not met.

The receiver idled while the first bit crossed the channel
   The channel's T line carries about 25 UI of lossless delay, and the lane ran 26 UI before
   data reached the pads. The lane and its pulse run now take 24 UI (1.5 ns) out of the T line.
   That is twelve 8 GHz periods and three word-clock periods, so every phase against the bench's
   clocks stays as it was, and the lane runs 160 UI instead of 184 while comparing the same
   bits. ``make bulk-delay`` runs the pulse at each corner with and without the 24 UI
   (schematic, 146 CPU s for the eight runs). The taps differ by at most 0.138 mV at tt, 0.122 mV
   at ss 105 C, 0.209 mV at ss 0 C and 0.102 mV at ff, against the 0.3 mV that we allow, and the
   taps are kept with the tests. The table compares lane runs of the same commit at tt
   (schematic, the full line from ``moori.lane`` with the delay put back, the shortened line
   from ``signoff sim``).

   .. list-table::
      :header-rows: 1

      * - figure
        - full line, 184 UI
        - shortened line, 160 UI
      * - lane CPU, transient CPU (s)
        - 1066.0, 670.1
        - 968.5, 572.2
      * - loop's mean code (lane at), trained codes pe / me / po / mo
        - 53.39 (53), 0 / 8 / 5 / -8
        - 53.18 (53), -1 / 7 / 5 / -7
      * - errors / bits
        - 0 / 144
        - 0 / 144
      * - eye height (mVppd), even / odd
        - 244.56 / 246.52
        - 244.98 / 246.55
      * - eye width (UI), even / odd
        - 0.9524 / 0.9653
        - 0.9587 / 0.9591
      * - pad delay, latency (UI)
        - 26.2849, 13.8385
        - 2.2926, 13.8310
      * - crossing offset (ps)
        - 1.414
        - 1.406
      * - energy (pJ/bit), threshold error (mV), model agreement
        - 0.13192, 2.66, 0.90 %
        - 0.13196, 2.66, 0.94 %

   The training on the shortened pulse ends one code away on three slicers, which moves the eye
   widths at the trained thresholds by about 0.006 UI. The capture edge stands where it stood.
   The transmitter-to-capture time, pad delay plus latency less the 24 UI, differs by 0.0002 UI
   (0.01 ps). The pad crossing itself reads 0.48 ps later, most likely because the line's
   reflections now reach the pads within the compared bits, so the latency reads 0.0075 UI
   shorter.

Channel
-------

The literal split of skin loss into the series arms and dielectric loss into the shunt arms
missed the target
   With 16 sections of 2 ps the ladder lost 1.3 dB too little at 8 GHz, and 0.5 dB with 64
   sections. Each section now carries the whole per-section loss, fitted, split evenly between
   parallel R-L series arms and series R-C shunt arms, so the ladder stays at 50 ohm while it
   holds only 2 % of the delay. The lossless line behind it carries the rest.

A fit of the loss exponent alone left 0.17 dB at 8 GHz
   The residues are now fitted on the whole ladder's S21, with two poles a decade.

``meas ... find vdb(outp, outn)`` failed in ngspice
   Its measure does not parse that expression. The loss is now a vector (``let loss``) first.

Device tables
-------------

The ASAP7 cards give no junction capacitance by default
   Their junction section is empty and the kit's cell netlists carry no junction areas, so a
   device without ``asej``/``adej`` has none. Every device now carries areas and perimeters
   from the fin pitch (27 nm) and the gap between gates (34 nm), which ``moori.devices``
   prints. With them a 2-fin nmos_lvt's cdd rises from 24 aF to 104 aF.

Front end
---------

PMOS devices named ``P...`` stopped ngspice
   ASAP7's OSDI devices must start with N whatever their polarity.

Stage 2 over-equalised
   Both stages had the same 2 GHz zero, so the boost was applied twice (h1 of -22 mV,
   h2 of -6.6 mV). Stage 2 is now mainly a gain stage with a small high-frequency capacitor.

A long positive tail stayed after the CTLE
   About 2 mV a UI out to h24 from the channel's skin and dielectric loss, which one zero
   can't reach. A 290 to 500 MHz shelf (a resistor and capacitor across stage 2's
   degeneration) took the residual ISI at tt from 23 to 12 mV.

Stage 1's load drop reached 150.3 mV at ss 105 C
   The loads were trimmed (800 to 780 ohm, then scaled to 380 ohm with the doubled current).

vbdac ran 11 % high
   The mirrors' drain voltages differed from their diodes'. The PMOS diode and the stage
   sources went to 11 fins against the 1-fin DAC source, which gives 2.03 uA at tt.

The first cut had too little gain at the corners and too much noise
   At 150 to 200 uA a side, stage 1's peak gain was 1.98 at ss 105 C and 1.94 at ff, with
   3.2 mV rms of noise. The current was doubled, the impedances halved and the current
   density lowered to 1.2 uA a fin (V* of 79 mV), which brought noise to 2.1 mV rms.

A 350-fin stage-2 pair loaded stage 1 to a peak gain of 1.96 at ff
   240 fins fixed it.

Calibration passed the far end's signal
   The calibration short sat across the pads, about 42 ohm against the line's 100 ohm, so it
   passed 23 % of whatever the far end sent. A transmitter sending PRBS7 through calibration
   left about ±69 mV at the slicers and a static logic 0 left -53 mV at tt (-76 mV at ss 0 C),
   so the trims followed the far end. The idle-residual row drove the transmitter at zero
   differential and read zero even with the short deleted. rx_term now feeds stage 1 through a
   series transmission gate per pin (96 nmos and 192 pmos fins, 41 ohm at tt and 61 ohm at
   ss 105 C), and while cal_short is high these open and two small gates tie both stage 1
   inputs to the termination's centre tap, so the CTLE keeps the transmitter's common mode. The
   front-end bench now closes cal_short with the transmitter at static logic 0 and sending
   PRBS7. The residual is at most 0.012 mV (static 0 at ss 105 C, from the open gates'
   leakage) and the slicer-input rms with cal_short high is at most 1.1e-4 of that with it low.
   The same bench with the series gates replaced by wires reads 135 mV at tt. The gates add
   0.11 to 0.22 mV rms of noise at the slicer input and cost the lane's eye at most 0.6 % in
   height (253.2 to 251.7 mVppd at ss 105 C). The width moved within the datasheet's rounding
   (0.8986 to 0.8955 UI at ss 0 C), and no corner made an error in 160 bits.

Slicer and offset DAC
---------------------

An unsigned two's complement DAC held the slicer out of reset
   Code -1 sank 127 units from both nodes, more than the 1-fin reset devices could supply, so
   the outputs never reset. The DAC is now sign-magnitude inside, the sign applied by pass
   logic.

Switches above hidden current sources moved the threshold the wrong way
   Each switched-on cell added its internal capacitance to the integration node, which
   cancelled and even reversed its current (code 31 gave +2.4 mV, code -32 gave +16.8 mV).
   The unit drains now sit directly on the nodes and are switched at the gate, so the load is
   the same at every code.

The threshold drifted within a run
   vbdac from the 2 uA diode carried about 500 fins of gate and settled over nanoseconds,
   kicked by each decision. A local 2-fin mirror now feeds low-impedance local diodes.

The DAC expanded at the top of its range
   25 uA through 1 to 2 fin reset devices dropped the node about 0.1 V during reset, so code
   63 gave more than 250 mV while code 32 gave 90 mV. The reset devices went to 8 fins and the
   pair to 4.

A steering DAC was worse
   With a constant common-mode current the expansion reached 450 mV at code 63, so the DAC
   sinks from one side only.

The slicer looked 10 ps fast without junction areas
   With them it took 49 ps at ss 105 C. slvt devices and a 6-fin tail brought it to 36 ps.

Three slicers with DACs and latches in one deck lost the operating point at ss 0 C
   The DAC step measurement runs one code a deck.

A DAC step from a replica pair at the CTLE's common mode followed the resistors
   A replica of ctle_stage2's load and tail with a half-size slicer pair split 30 mV either
   side of its common mode gave 2.58 to 2.70 mV at the four corners, but 3.05 mV at ff 0 C
   with resistors +20 % and 2.15 mV at ss 105 C with resistors -20 %. The split was the drop of
   a mirrored current across a resistor, and the locked corners pair the resistor spread with
   process, which hid it. The unit current now comes from a replica of the slicer's clocked
   tail, which has no resistor in it.

A replica current or gm alone left the cold slow corner short
   Either way ss 0 C came out about 15 % under ss 105 C, because the slicer gains more than the
   replica when cold. An rvt copy of an iref diode, whose current grows with temperature, is
   now taken back from the unit line.

The slicer bench lost its operating point at ss 0 C
   Sparse found the DAC's gate nodes singular. The bench and the threshold decks run KLU.

A slow slicer's undecided band stopped the threshold search
   With every wire load doubled at ss, levels a few mV either side of the threshold were still
   undecided at the sampling instant, and the bisection took the band for decisions out of
   order. The search now brackets both edges of the band and takes its centre, since
   regeneration time depends only on the input's distance from the threshold.

Drain switches came back with the decoded lines
   Once rx_logic drove unit enables, a first 27-device cut shared each unit between a dacp
   and a dacn switch in its drain. The node between switch and unit carried more charge than
   a fine unit delivers in an evaluation, as in the entry above, and the step fell to 1.81 mV
   with 122 mV of reach at tt. The switches now sit in the units' sources, one unit a side, so
   an enabled unit's drain is the integration node itself.

The 64-unit branch set an offset on its own
   With a source switch its 8 fins of drain sat on dacp with nothing on dacn, and code 0 read
   +28 mV at tt. The branch now has a 4-fin drain switch, whose off drain (0.17 fF in an ac
   run) a capacitor on dacn balances, and code 0 reads within the 0.31 mV bisection step at
   every corner. The switch takes about a tenth of the branch's current, which a ninth fin
   makes up (codes -64 and +63 at 198 to 204 and 167 to 179 mV).

The source switches' drop took a fifth of the step
   The step came to 2.05 mV at tt with the mirror's 5:9 copies. The copies went to 10 fins,
   and the step is 2.32 to 2.48 mV over the corners with the final switches.

The source-switched DAC remembered the last decision
   With every source switch at the fine bits' density (8, 16 and 32 fins on the coarse bits),
   the block runs at ss 105 C read code -7's decisions as 0, 1, 0, 1, 0, 0, 1 over rising input
   levels. The offset bench found draws whose logic trim lay two codes from the transistors',
   one of 32 at ss 105 C and five at ss 0 C, with the residual after trim at 5.87 and 6.54 mV
   against 4.17 and 4.09 mV before the decode. We think the cause is the off units' sources,
   which float where the unit's subthreshold current dies out and are pulled down through the
   unit at each evaluation by an amount that depends on the decision. The coarse switches went
   to half that density (4, 8 and 16 fins), which shrinks the floating nodes and takes a coarse
   fin from 8.1 to 8.4 fine units to 8.1 at ss 105 C. Code -7 then reads in order, and the residual is
   4.03 and 3.92 mV at ss 105 C and ss 0 C, but one and two draws still disagree, so this stays
   open. Switching the unit gates, as before the decode, would remove the floating node, but a
   gate needs a complement of each enable line to turn off, which the DAC's ports do not carry.

Drain switches, one unit a side, traded the memory for uneven bit weights
   We tried the switches in the drains again, this time with a unit of its own for each side
   and bit (6 bias devices and 26 in the units, 32 in all). Every unit has its source on vss,
   so an off unit holds its own drain at vss and no node floats between decisions. An on
   switch must stay saturated while the integration node falls from vdd, or the drain between
   switch and unit follows the node and takes over part of the unit's current, as with the
   shared units above. A switch leaves saturation when the node comes within about 0.1 V of
   its source, and the source sits lower the harder the switch is driven, so the weight of a
   bit depends on its switch's current density. None of the attempts is in the DAC, which
   still has its source switches.

   .. list-table::
      :header-rows: 1

      * - switches (fins, bits 0 to 5)
        - result at ss 105 C
      * - lvt 1, 1, 1, 1, 1, 2
        - An lvt fin at a fine unit's 1 to 5 uA holds its source near 0.41 V, so code 7 read
          3.8 mV against 19.5 mV for code 8, and the residual after trim was 18.3 mV with
          every draw disagreeing.
      * - sram 1, 1, 1, lvt 1, 1, 2
        - The sram fins sit near 0.26 to 0.17 V and the fine bits worked, but bit 4 weighed
          2.5 mV a unit against bit 3's 2.2 mV. Residual 7.46 mV, seven draws disagreeing.
      * - sram 1, 1, 1, lvt 1, 2, 4
        - The coarse bits weigh alike (codes 8 and 16 at 17.91 and 38.63 mV) and every slicer
          row is met, but the fine bits differ. Codes 1 to 4 read 1.59, 4.41, 6.09 and
          9.94 mV, so the step from 3 to 4 is 3.85 mV, as is the one from 11 to 12. Residual
          5.90 mV, four draws disagreeing (7.40 mV and twelve draws at ss 0 C).
      * - sram 1, 2, 4, lvt 1, 2, 4, fine diode at 15 fins
        - The fine bits come closer together (codes 1 to 4 at 2.16, 4.59, 6.84 and 9.66 mV),
          but code 16 reads 39.09 mV against 35.1 mV for codes 8 and 7 together, so the step
          from 15 to 16 is about 4 mV. Every slicer row is met. Residual 5.93 mV, three draws
          disagreeing, two of them at 15 to 16.

   In the last two attempts the mirror's copies are at 11 fins, and the 64-unit branch has 8
   fins behind its 4-fin switch. The slicer bench gives a step of 2.53 to 2.66 mV, a reach of
   182 to 194 mV and 35.7 to 36.9 ps to resolve 20 mV at ss 105 C. A bit's weight follows its
   switch's source level (about 0.26, 0.22 and 0.17 V for 1, 2 and 4 fine units on one sram
   fin), and a switch can be no smaller than a fin, so the weights can be matched only
   roughly, bit by bit, with fin counts and the diodes' ratio. The remaining steps of 1.5 to
   2 units are enough for the logic's trim to land two codes from the transistors'. The issue
   stays open.

Coarse drain switches in lvt or rvt stopped the calibration runs
   We first kept the fine bits on their source switches and put the coarse bits behind lvt
   drain switches. Three of the first four calibration decks at ss 105 C then stopped with
   "timestep too small" (at iref or pid_p) under all three shunts. A ceiling of 1 or 4 ps,
   Gear integration and a smaller gmin did not help, and rvt switches failed the same way.
   The same deck ran through under Sparse, and so did bits 4 and 5, or 3 and 5, on lvt drain
   switches, so we take it for a KLU failure rather than a fault of the circuit. slvt
   drain switches ran every deck, and the DAC uses them.

Coarse drain switches at one density made the small bits light
   With lvt switches of 1, 2 and 4 fins, one switch fin per coarse fin, bits 3, 4 and 5 read
   16.2, 35.2 and 75.8 mV at ss 105 C, so the step from 31 to 32 was 6.8 mV against a mean of
   2.3 mV. slvt switches at that density were worse, and code 8 read 14.0 mV against 15.0 mV
   for code 7. We think the wire load on each node between switch and unit, which is the same
   for every bit, takes a larger share from a small bit. A denser switch stays saturated
   further into the integration and gives its bit more weight, so the larger bits got less
   dense switches, 3 fins for bit 4 and 8 for bit 5. Bit 5 is sensitive to this: with 7 fins
   the step from 31 to 32 was 5.6 mV, with 8 fins 2.7 mV (coarse copy at 23 fins).

The coarse bits drift against the fine bits with temperature
   The fine bits lose current in their source switches' drop and the coarse bits do not, so
   from ss 105 C to ss 0 C the fine bits lose about 6 % of their weight while the coarse bits
   hold. With a coarse copy of 23 fins against 20, codes 7 and 8 read 15.95 and 18.45 mV at
   ss 105 C but 15.0 and 18.6 mV at ss 0 C, and the steps from 15 to 16 and from 31 to 32
   were about 0.9 of a mean step too large at ss 0 C. The copy went to 22 fins, which splits
   the drift between the two corners.

Drain switches on the coarse bits alone brought the trims into agreement
   The fine bits (0 to 2) keep their source switches, whose floating nodes are small (7 fins a
   side), and the coarse units (bits 3 to 5) sit with their sources on vss behind slvt drain
   switches of 1, 3 and 8 fins. An off coarse unit holds its own drain at vss, so no large
   node floats between decisions. The mirror diode went to 10 fins with copies of 20 and 22,
   which sets the coarse line at 1.1 times the fine one. Both sides carry the same switches,
   so only the 64-unit branch still needs Cbal. Device count and ports are unchanged.

   The offset bench (with the 4 ps ceiling described under "An 8 ps ceiling moved trims with
   the coarse drain switches") finds no disagreeing draw at ss 105 C or ss 0 C, and the worst
   residual after trim is 3.14 and 3.11 mV. The source-switched DAC gave 4.03 and 3.92 mV
   with one and two draws disagreeing (at 8 ps). The slicers whose logic trim lies one code
   from the transistor trim went from 55 of 128 to 29 at ss 105 C and from 64 to 28 at
   ss 0 C. Seed 13's pe, which disagreed at ss 105 C before, now lands at 32 against 31 in
   the logic.

   Each coarse transition now comes out 0.3 to 0.4 of a step small at ss 105 C, where codes 7,
   8, 15, 16, 31 and 32 read 16.07, 17.66, 34.49, 35.95, 72.28 and 73.87 mV, and up to 0.6 of
   a step large at ss 0 C (17.5, 33.2, 36.3, 71.4 and 75.1 mV for codes 8, 15, 16, 31 and 32).
   The slicer bench gives:

   .. list-table::
      :header-rows: 1

      * - corner
        - step (mV)
        - codes +63 and -64 (mV)
        - code 0 (mV)
        - resolve 20 and 10 mV (ps)
      * - tt
        - 2.37
        - 167.2 and -277.2
        - +0.31
        - 27.7 and 29.4
      * - ss 105 C
        - 2.32
        - 161.6 and -257.8
        - +0.31
        - 38.3 and 40.9
      * - ss 0 C
        - 2.34
        - 165.3 and -260.3
        - -0.31
        - 34.9 and 37.2
      * - ff 0 C
        - 2.37
        - 166.6 and -288.4
        - +0.31
        - 21.4 and 22.7

   The drains of 12 slvt fins on each integration node cost 1.6 ps of resolve time at
   ss 105 C (36.7 ps before) and 1.0 ps at tt, and the DAC in the slicer bench draws 67.5 uW
   at tt against 59.8 uW before. Code -64 reads beyond -250 mV because its 9-fin branch now
   hangs on a coarse line 10 % stronger. Only the reach row uses that code, and it takes the
   smaller magnitude, code +63.

Clock buffer
------------

The first cut was too slow and too sensitive to load
   With 8-fin outputs the rising edge took 9.6 ps at tt, and with 12-fin outputs 2 fF more on
   ck added 2 ps. The outputs went to 22 fins.

The cross-coupled pair was too weak
   At 1 fin it cut a 2 ps input skew only to 1.3 ps. At about 0.7 times the input nmos it
   cuts it to 0.6 ps, for about 1 ps more delay.

The duty cycle moved when the real slicers arrived
   Their clock pins grew to 24 fins, mostly slvt pmos, and duty fell to 49.5 %. The input
   stage was resized (nmos 8, pmos 9).

Select latch, divider and demux
-------------------------------

The first select latch was too slow
   Cross-coupled inverters as the only pull-up needed a second stage, and the rising output
   took 22.2 ps at tt. One sel device a tap sign on shared tails, with nmos followers lifting
   the rising output, brought it to 8.5 ps at tt and 10.3 ps at ss 0 C.

The first demux stage sampled too early
   ck4 came about 15 ps after ck, and the latch decides up to 28 ps before its clock
   crossing, so the odd stream failed for select-latch delays of 70 ps. A 6-inverter lvt
   delay line puts ck4 about 45 ps after ck. A first chain had an even inversion count that
   flipped ck4, and a 4-inverter rvt version overshot to 52 ps.

The divider's synchronous reset never acted in the first bench
   The clocks started after rstb was released. The clocks must run while rstb is low, and the
   lane starts them at time zero.

The delay line was replaced by retimers
   The even stream reached the first demux stage 2 ps before its sampling instant at tt and
   -8.5 to -15.5 ps at ss with doubled wire, and the delay line moved from 44 to 80 ps over the
   corners. Each select latch's stream is now retimed on its phase's next rising edge, and the
   divider gives ck4o and ck2 half an 8 GHz period after ck4e.

ck2 left on ck's rising edge made 19 errors in 160 bits at tt
   The odd first stage launches 62.5 ps after the even one, which left the rvt demux latches too
   little time (38 errors with doubled wire). ck2 now comes through a latch open while ck is
   low, which costs about 1 UI of latency.

One rvt fin sampled 30 ps before its clock
   The demux's input latches went to two lvt fins, which take 15 to 24 ps at tt.

The first-to-second demux setup margin was 2 ps at ss with doubled wire
   lvt output latches and a 3-fin retimer output raised it to 37.7 ps.

The timing bench without the DACs ran for 12 CPU minutes a nanosecond
   The DACs stay in the bench's back end.

Latency was read at the launching edge
   The lane took latency to the rising edge of ck2 that launches a word from the demux, while
   rx_logic captures the word on ck2's falling edge 4 UI later. Counted to the capture, that
   was 15.95 UI at ss 105 C and 16.06 UI with a 55 % clock duty cycle, against the 16 UI
   limit. The divider now gives the logic a clock of its own (ck2_logic), which is ck2 passed
   through a flop on ck and inverted, so its falling edge comes one 8 GHz period (2 UI) after
   the launch at every corner. The timing bench gives the words 95.7 ps of setup into the
   logic at ss 105 C, and its smallest margin there stays 26.9 ps (retimer to demux). The
   logic's SDC now counts d's input delays from the rise of ck2_logic at its ck2 pin, from
   140.3 ps at ff to 158.2 ps at ss 105 C. The lane reads the words and the latency at the
   falling edge, and prints the launch edge's figure beside it:

   .. list-table::
      :header-rows: 1

      * - run (lane bench, schematic)
        - capture edge (UI)
        - launch edge (UI)
        - errors
      * - tt
        - 13.80
        - 11.81
        - 0 / 168
      * - ss 105 C
        - 13.98
        - 11.96
        - 0 / 168
      * - ss 0 C
        - 13.92
        - 11.91
        - 0 / 168
      * - ff
        - 13.70
        - 11.72
        - 0 / 168
      * - ss 105 C, clock duty 45 %
        - 13.89
        - 11.86
        - 0 / 168
      * - ss 105 C, clock duty 55 %
        - 14.08
        - 12.06
        - 0 / 168

Link model
----------

The best sampling phase missed the pulse's peak
   The phase search ran from the peak less half a UI in 0.1 ps steps, and 31.25 ps is not a
   multiple of 0.1 ps, so the peak was never on the grid (h0 read 99.94 mV where the test pulse
   had 100 mV). The grid is now centred on the peak.

The worst slicer was picked by order when noise and jitter were zero
   Margin over a zero sigma made every slicer's figure infinite, so the first slicer won (45 mV
   reported where 35 mV was right). With a zero sigma the slicers are now ranked by margin.

The clocked analog side first cost 0.36 s every 1,000 words
   Each word interpolated the whole tt pulse (3,250 samples) at twelve instants times every
   tap. The side now builds a table of the taps at every 0.1 ps of phase once, and each instant
   interpolates two rows of it against its window of sent symbols, which gives 0.10 s every
   1,000 words (0.14 s with sinusoidal jitter), CPU time on the tt logic case.

The tap grid smeared a step at the pulse's start
   A test pulse that jumped from 0 to 42 mV at its first sample read 7.4 mV where the direct
   sum gave 25.4 mV, because an instant within 0.1 ps of the step interpolated across it. A
   pulse from the block runs starts at the idle level, so only the tests changed, and their
   pulses for the clocked side now start from zero.

The first clocked words were one bit off the sent bits
   The clocked side names the sent bit of each received bit by the best phase, and the test
   pulse with h1 above h0 put the best phase a UI late, so aligned_sent lagged by one bit. The
   clocked tests use pulses whose peak is the cursor.

Logic
-----

The counters picked up words from the last fine code
   Counting started on the cycle that done rose, while the last code's words were still in
   flight. Counting now starts a few words after done.

A start written together with skip-calibration read the old control bits
   Start and clear now act one word after the write.

The run centre rounded down
   me trained to -13 where the model's centre is -12. The centre is now the run's start plus
   half its length, which rounds half up as the model does.

Stuck codes broke calibration
   Calibration parks the other phase at -64 and tries -32 on its way, so a slicer stuck at
   those codes made calibration fail. The stuck-code case in the logic bench keeps both codes
   working, since it tests the coarse step.

A tap larger than the cursor locks one UI late
   With h0 = 40, h1 = 70 and 25 mV of other ISI, small coarse codes decide the previous bit, so
   the stream is the pattern delayed by one UI. It passes the check and the lock, and the codes
   came out 24 codes off. This is a limit of the plan's coarse step, not fixed. The case of
   finding R1 (h0 = 60, h1 = 70) is not affected, and the channel's h1 is 7 to 13 mV.

Noise moves the centre of a run cut by the rail
   Only the run's inner edge moves with noise, so at 1 mV and 1 ps the centre sat 2 codes off
   the noise-free model's. The rail case runs at 0.2 mV and 0.2 ps.

The bench was slow
   Bit-by-bit PRBS and popcount loops cost 2.9 s per 17,000 ck2 cycles in Icarus. Computing
   them a slice at a time with ``$countones`` brought that to 0.42 s.

The calibration case flagged a second slicer once the offsets had the right sign
   The logic bench's parameters first took each slicer's offset as dvt_p - dvt_n, but a
   positive delvtrand strengthens an ASAP7 device, so the offset is dvt_n - dvt_p (the slicer
   bench reads pe at +7.1 mV for the seed-1 draw). With the sign mended, the case with pe's
   offset at 250 mV flagged po as well. That is the select's doing, not a fault of the
   calibration: po is observed with both even slicers forced to 1 at code -64, and pe can't
   be forced there, so po sees a mix of its own and mo's decisions. The case now judges pe,
   me and mo only. The case files now take their offsets and steps from the block runs
   that the lane makes, so no sign is guessed.

The lock time-out case ended in the wait for transitions
   The case sent a static 0, which now never leaves the wait after calibration and ends on
   its time-out, with no h1_fail. That is what the never-sending case checks. The lock
   time-out case now sends PRBS31 to the PRBS7 check, which has transitions but no clean
   word, so the search reaches the lock and times out there.

The trims followed a static 0 that leaked past the short
   With a leak of 1e-2 and the transmitter at a static 0 from reset, the slicers see -1.39 mV
   during calibration at tt (the pulse's DC level is 139 mV). Calibration trims that out with
   the offset, so the trims sat up to 1.35 codes from the offset alone and the case missed.
   The logic is right to do so. The case now expects each trim at the leaked level, and a
   static input adds its leak to every slicer's offset.

The edge slicer's calibration ended at a rail on the fixed-phase side
   The first harness for the clock recovery fed each edge sample from one of its two bits at
   random whenever the analog side had no clock, with cal_short high as well. The edge
   slicer's ones count then sat near half at every code, its trim ran to a rail, and every
   case of the logic bench failed one slicer. With cal_short high the harness now decides the
   mean of the two bits' inputs against the edge slicer's own threshold, so its calibration
   sees the noise and the offset as the four others do.

The registers case ran two tests
   The runner picks cocotb tests by a pattern on their names, and a new test named
   ``clock_recovery_registers`` matched the ``registers`` case as well, which then failed on
   its count of tests. The new test is named ``clock_recovery``.

DAC lines registered behind code_* would reach the slicers a word late
   The training counts from the fifth word after it moves a code, and the logic bench applies
   code_* to the model on the word that it changes. A register of the decoded lines behind
   code_* would have given the slicers every code one word after the bench. rx_train now also
   gives out its next codes, and the lines are registered from them, so they change on the
   same word clock edge as code_*, which the ``control_lines`` case checks at every step of its
   sweep. Only a code written through the override reaches the lines a word after code_*.

The clock slipped a bit at the end of the coarse sweep
   In the first trace of a bring-up at tt with +200 ppm (``make cdr-trace``), the sampling
   phase moved by one UI between the coarse sweep and the lock, and the training still ended
   clean on the shifted stream. Past the end of its clean run (c = 46 there, about 115 mV), a
   coarse code turned the precursor into the decision, so the slicers gave the pattern one bit
   early. Those words passed the self-synchronising check, so their votes counted, and every
   one of them said early. The h1 search now lets a clean word vote only while its coarse code
   continues a clean run, and the logic bench fails a clock-recovery case whose sampling phase
   moves by half a UI or more from the start of the h1 search on.

The stuck-code fault escaped once the coarse sweep stopped early
   The stuck-code case held me and mo at 0 from code -33 down, far past the clean run, and the
   sweep now stops 4 dirty codes after its run, so it never reached the flat stretch and the
   planted fault (a flat word counted as clean) passed. The case now sticks both slicers from
   two codes below their runs down to -63, with -32 still live. Without the fault it trains to
   the model's centre, and with it the codes come out 21 to 22 codes off.

The clock still slips a UI at two start phases with the transistors' interpolator table
   With the case files made again from the block runs (each corner's interpolator table and
   edge slicer), ``cdr_start_0`` and ``cdr_start_4`` (clock at 0 and 62.5 ps at tt) moved by
   1.17 and 1.16 UI after the clock lock. A traced bring-up at clock 0 showed the code walking
   from 13 to 41 in about 30 words at coarse codes 45 to 47, where the self-synchronising check
   still found the words clean and the run seemed to go on, so the rule above let them vote.
   Training still ended with no error and the codes on the model's centre. A first attempt let
   no coarse word vote at all, leaving the frequency term alone to turn the phase through the
   sweep, and then ``cdr_start_3``, ``cdr_start_7`` and both 200 ppm cases slipped by 1.0 to
   2.2 UI, so it was not kept. The two cases stay in the logic bench as listed misses.

The slip came from a second clean run past the coarse run
   A probe of every word of the bring-up at clock 0 ps showed the coarse run ending at c = 44,
   codes 45 to 47 dirty, and codes 48 to 50 clean again. There the slicers gave the pattern
   one bit early and every edge sample read the even bit, so the words gave about 8 early votes
   each and almost never a late one. Code 48 also reset the sweep's count of dirty codes, so
   the sweep ran on to code 54, and the words at 49 and 50 voted because their code continued
   a clean run.
   The coarse words now vote only up to the end of the sweep's first clean run of two codes or
   more, and the cdr bench runs starts 0 and 4.

   We first bounded the proportional path to a few codes from where it stood when the search
   opened, with the integrator still taking every vote. At 8 codes ``cdr_start_4`` and the
   +200 ppm case still slipped, because the integrator took the votes that the clamp refused
   (it ran from -1 to +77 units). Bounding the integrator as well made both 200 ppm cases slip,
   because the frequency term is not settled at the clock lock (at +200 ppm it stood at -116 of
   the -205 units it needs), and the proportional path must make up the rest through the
   search. Together with the first-run rule, a bound of 12 codes passed every case but moved
   the +200 ppm bring-up at the lane's 40 ps clock by 0.34 UI against 0.20 UI without it, so no
   bound was kept.

   With the first-run rule the logic bench passes all eight start phases and both 200 ppm cases
   with the phase moving 0.16 to 0.29 UI, and the same bring-ups on the ss and ff case files
   from all eight starts, and at 40 ps with +200 and -200 ppm at tt, move 0.17 to 0.29 UI
   (Icarus against the model, seed 1).

The logic bench cost 359 CPU s in CI
   Every case starts its own simulator, which loads the model, and the model imported scipy
   for three functions that the analog side never calls. That import alone took about 2.5 s of
   CPU a case. The model now imports scipy where it is used. The clocked model also made each
   8-bit word in its own call, with a dozen small numpy operations each, although the four
   words of a word clock period share their codes. The harness now asks for the four in one
   call and gets the same words. With two workers the bench took 315 CPU s before, 236 s with
   the import moved, and 188 and 210 s in two runs with both (``/usr/bin/time`` around
   ``benches/logic.py --jobs 2`` on an 8-core machine loaded to about 9). Every case's result
   file came out the same with the four words in one call as with one call a word.

The phase detector kept the reference's bits after training
   Once the reference locked, the phase detector took its data bits from it for good, so any
   change at the far end after done turned every vote into a coin toss. We trained at ss with
   +200 ppm on PRBS7 and held the link for 4,000 words after one change. With the far end and
   the checker switched to PRBS31 the sampling phase walked 2.98 UI and the self-synchronising
   check counted 3,088 errors, with PRBS7 restarted 64 bits on it walked 1.41 UI with 179
   errors, and with the far end's polarity turned and the polarity bit set 32 words later it
   slipped 0.88 UI (the ``cdr_far_*`` cases). The reference now feeds the detector during the
   fine sweep and its pick only, and the first words of done, which still come from the
   sweep's last codes, do not vote. All three cases then hold the phase within 0.17 UI of where
   it stood before the change, with no error.

Lock was declared with the frequency term at 57 % of the offset
   A window of 128 words balanced within 12 votes admits about 90 ppm that the integrator has
   not learned. At ss the +200 ppm case declared lock after 257 words with the term at
   +114.4 ppm, and the -200 ppm case after 385 words at -137.3 ppm. The lock detector now waits
   a few more windows at the acquisition gain after the first balanced one, and then needs one
   more balanced window. With four windows the +200 ppm case locked at +179.3 ppm, 0.7 ppm
   outside its 20 ppm allowance. With five it locks at +190.7 ppm after 897 words and at
   -202.2 ppm after 1,025 words, and a bring-up at tt takes about 650 words longer (4,704
   words against 4,048).

The lock dropped under the mask's 400 kHz jitter
   With 2.5 UIpp at 400 kHz from reset on the ff case file, bring-up trained cleanly, but
   ``cdr_locked`` read 0 at the end of the following jitter period. At the tracking gain the
   integrator follows the mask's frequency modulation of 196 ppm only in part, and a window's
   balance then reaches about 25 votes against the bound of 12. Once locked, the detector now
   holds lock up to a balance of 40, which only an unlearned offset above about 300 ppm exceeds.

The loop's delay was 4.5 words with the analog path
   The logic bench's analog side used to sample a word as the logic received it and move the
   clock on the next ck2 edge. With the sample taken 13.3 UI before its capture edge (the
   lane's latency at ss less the CTLE and the sampling point) and the code in place 625 ps
   after its word clock edge (the lines' 500 ps bound and one 8 GHz period of interpolator
   settling), the worst of the four word alignments gave 4.48 words against the budget of 4.
   Outside the h1 search the vote now comes from the packed word that rx_word takes on the same
   edge, one word earlier, and the SDC gives that path the packed word's two ck2 periods. The
   loop then takes 3.73 words.

   In a synthesis by the stock flow, timed at the slow corner with ideal clocks and before any
   repair, that path first took 1,143 ps against its 1,000 ps, with the mux between rx_word and
   the packed word ahead of one shared count. Summing the counts in the ck2 domain as the 8-bit
   words arrive missed the 500 ps ck2 period by 133 ps (the count and the sum of one 8-bit word)
   and was not kept. Counting each source on its own and muxing the two votes left the path
   45 ps over, before the word clock's own latency and the flow's repair, which have not run on
   it yet.

The quiet-line cases lost their clock-recovery time-out
   The clock recovery's time-out grew from 1,024 to 2,560 words, two periods of the mask's
   lowest frequency, while the wait for transitions still gave up after 1,024, so the quiet
   cases read done before the loop had timed out. Reading them 1,600 words later instead found
   the loop locked, because after a wait time-out the slicers sit at their trims and noise gives
   the detector random votes whose balance passes. The wait's time-out is now 2,560 words as
   well, so both end together as before.

The logic bench doubled its CPU with the clock-recovery cases
   The three far-end cases (4,000 words held each) and the fifteen bring-ups with the mask's
   jitter from reset (tt, ss and ff at five frequencies, each held one jitter period or at
   least 128 words) add 18 cases of 15 to 18 and 9 to 13 CPU s. The lock's settling windows
   add about 650 words to every bring-up. With two workers the whole bench took 220 CPU s
   before and 440 CPU s after (``/usr/bin/time`` around ``benches/logic.py --jobs 2``). Five
   settling windows instead of six saved 128 words a bring-up, and looking the pins' handles up
   once saved a few per cent. A profile of one clocked bring-up put about 30 % of its Python
   time in the model's words, 18 % in reading the logic's outputs once a word and most of the
   rest in cocotb's ck2-edge callbacks and writes, so the next saving is a bench wrapper that
   takes a whole word clock's d and e in one write.

The logic bench cost about 540 CPU s in CI
   A perf profile of one clocked bring-up (``cdr_sj_reset_tt_400k``, 10.8 CPU s) put over half
   of its samples in the simulator's Python and numpy, a quarter in Icarus's own code and a
   tenth in the bench process. Under cocotb's profiler the model's words took a third of the
   simulator's Python, the ck2-edge loop with its scheduled writes of d and e about 30 %, and
   reading the logic's outputs once a word about 20 %. A short case showed one more cost.
   numpy's OpenBLAS starts a thread on every core when it loads, and those threads spin for a
   while, so every simulator spent about 0.5 CPU s on nothing, and the bench process a little.

   We made these changes, with rx_logic and the model's equations as they were:

   * OpenBLAS runs one thread in the bench and in every simulator that it starts
     (``OPENBLAS_NUM_THREADS``), which took about 0.5 s off every case.
   * The harness reads and drives the pins of its word loop through the simulator's own
     handles instead of cocotb's value objects, and its writes of d and e go in at once instead
     of in the ReadWrite phase. rx_logic takes d and e only on the falling edge of ck2, so the
     logic sees the same values. The loop runs straight from a value-change callback on ck2,
     which it registers again on every edge, instead of waking a task. An error in the loop is
     raised in a task, which fails the test.
   * The model decides each 8-bit word in unrolled Python, takes its clocked rows of noise and
     jitter as slices, and gathers the taps' symbols as rows of windows over the reversed sent
     history. The unclocked side computes its eight levels in Python floats, which give the same
     sums. PRBS7 repeats its 127-bit period instead of running the register bit by bit, and the
     harness draws its edge picks in blocks of 4,096.

   Every printed line apart from the CPU seconds, and every case's result file, came out the
   same byte for byte (the ``cdr`` and ``search`` benches' too). The model's word test compares
   a digest of fixed clocked, jittered and unclocked runs with the one recorded before the
   change. The figures below are user and system time from ``/usr/bin/time -v`` around
   ``benches/logic.py --jobs 2``, with the two versions run one after the other on a machine
   loaded to about 3 on 8 cores.

   .. list-table::
      :header-rows: 1

      * - bench
        - before (CPU s)
        - after (CPU s)
      * - logic, 49 cases
        - 391.2
        - 260.7
      * - cdr (``cdr_start_0`` and ``cdr_start_4``)
        - 19.1
        - 12.9
      * - search (three coarse-step cases)
        - 28.1
        - 17.1
      * - ``cdr_jitter`` alone, as the bench printed it
        - 26.0
        - 18.5

   Runs on their own took 238.9 CPU s before the last of these changes and 252.4 and 227.4 after
   it, and 402.0 CPU s with none, so the machine's load moves a run by about 10 %.

   A long clocked case now costs about 5 CPU s, of which Icarus's own code takes about a third
   and the simulator's start, mostly cocotb (which imports pytest) and numpy, about 0.6 s.

   Three things did not pay. cocotb's ``COCOTB_TRUST_INERTIAL_WRITES`` skipped the ReadWrite
   scheduling and saved about a quarter of the writes' cost, which the direct handle writes then
   made moot. Building a clocked call's instants in Python and taking the floor as a float saved
   4 % of the model's call (153 against 160 µs), about 1 s over the bench, and was not kept. A
   wrapper that takes a word clock period's four d and e values in one write would save three
   callbacks and six writes a word, about 0.25 CPU s a long case by our estimate. The model
   would then make a word up to three ck2 periods before it is driven, so a side swapped in
   mid-word (the calibration runs) or a flip that a case asks for on a falling word clock edge
   would land later than today and change the results. It was not built.

Trained lane
------------

The bench clock was placed 6.1 ps late
   The clock insertion delay is measured from the pin's vdd/2 crossing, but the lane set the
   source's ramp start, which leads it by 6.05 ps at tt. The lane now takes the lead off.

27 errors in 160 bits at ss 105 C
   Every error was a 0 read as 1 where the same phase's previous bit was 1. A rerun with
   probes showed the slicers, select latches and retimers right at every errored bit, and ck2
   to d at 94 ps on d5, so the fault was in the demux tree. It cleared with the demux's lvt
   latches and the clock placement above.

One pad correlation took 65 s
   ``np.correlate`` on the whole waveform was replaced by an FFT correlation with running sums
   for the normalisation.

The model bench stopped on the interpolator it was not given
   Once the block runs took the phase table, the model bench's run in the clean-clone sign-off
   of commit cc25f55 stopped with "unknown subckt phase_interpolator", because that bench's cell
   list in ``signoff/moori.toml`` still named the leaves before clock recovery. Its row went
   unmeasured and the DAC fault aimed at it could not be caught. The list now names the
   interpolator and the edge latch. With the fault, the loop then never locked and the bench
   stopped again, which counts as no catch, so a loop without a lock now prints the training's
   figures (5 slicers failed) and only the lane stops.

The pulse had not settled at 2.5 ns
   Starting the pulse at 1 ns saved 20 s a run but moved h1 at tt from 10.40 to 10.65 mV (and
   10.21 mV at 4 ns). The pulse stays at 2.5 ns.

The threshold check first searched the whole DAC span
   The lane's first threshold check bisected each slicer at its trained code from dacstep's
   ±300 mV span, which took three decks (30 clock periods) a slicer and 63.7 of the lane's
   850.5 CPU s at tt (``signoff sim``, schematic). The operating point and the model load take
   under 0.5 s of a deck, so its cost follows its simulated periods. The check now starts with
   nine levels within 6 mV of the model's threshold and closes the 0.8 mV bracket with one
   more level, and a threshold outside that window is searched again over the whole span.

The model bench trains at the model's best phase
   The model bench exists for the DAC fault that must move ``model_training``, and it ran the
   lane's whole bring-up with the phase table, 369 CPU s at tt in the clean-clone sign-off run
   of commit e64b84c. It now skips the phase table, and the analog side samples every bit at
   the model's best phase whatever code the loop asks for. ``signoff sim`` of the model bench at
   tt (schematic, RTL on the model) cost 120.4 CPU s (``cpu_s`` 114.0: pulse 19.5, DAC block runs
   89.0, training 6.4), trained every slicer (codes 2, 6, 7 and -10) and printed a model eye of
   242.7 mVppd. With the DAC ports swapped on a copy, all five slicers failed to train.

Wire-load study and margins
---------------------------

The select latch looked late against the half period
   With every wire load doubled at ss 105 C the select latch's output crosses vdd/2 about
   57 ps after its clock, which looked like a failure against the 62.5 ps half period. sel
   only has to settle before the other phase's decision reaches its select latch, and the
   fastest slicer decision there comes 34.6 ps after that phase's clock edge. Read at 80 % of
   the swing, the loop keeps 18.9 ps at ss with doubled wire (timing bench,
   ``loop_slack_ps``). The 13 errors of the early lane at that corner came from the first demux
   stage (finding L6 of the design review), which the retimers mended.

A full-swing select latch moved the slack to the retimer
   The NMOS followers stop a threshold below vdd and the keeper finishes the swing. We tried
   PMOS pull-ups gated by a NAND of each decision with clk. The loop slack rose by 3 to 4 ps
   at the slow corners, but qe crossed vdd/2 about 6 ps later, and through the transparent
   retimer that took the retimer-to-demux setup margin at ss with doubled wire from 11.7 to
   5.2 ps. PMOS pull-ups with a 1-fin keeper NMOS were slower still, because only the keeper
   finishes the fall once clk turns the foot off (loop slack 16.9 against 19.1 ps). The
   followers were kept.

The DAC needs about 225 ps after a large code change
   With the code stepped from 0 to -32 at ss, the slicer still gave the old decision 100 ps
   later and the new one after 225 ps, while the coarse and fine bias lines recovered from
   charging the unit gates just switched onto them. rx_train waits five words after every
   code change, so the calibration is not affected. The offset bench's first version waited
   one clock period a step and returned trims up to 13 codes off at ss (residual 37 mV). It
   now waits two periods and uses the third.

Decks with several slicers and DACs lost their operating point at ss 0 C
   The calibration deck and a slicer deck with two codes failed their operating point under
   KLU ("trouble with node iref" or "padp"). A 1 Gohm shunt on every node (under 1 nA, a
   thousandth of a DAC unit) finds it for most draws, and the offset bench tries 3 and then
   0.1 Gohm on a draw that still fails.

An 8 ps time step is right on SS models only
   On the SS models an 8 ps ceiling gave the same trims as 1 ps for two draws at ss, with
   offsets within 0.4 mV and residuals within 1.3 mV, at 2.3 times less CPU. On TT, 43 of 87
   slicer bisections then read decisions that went back on themselves and one run stopped with
   "timestep too small", and at 16 ps the decisions went wrong with no abort. The offset bench
   keeps 8 ps on SS and 1 ps on TT and FF, and reruns at 1 ps any bisection that fails at 8 ps.

An 8 ps ceiling moved trims with the coarse drain switches
   With drain switches on the coarse bits, the offset bench at 8 ps found three draws
   disagreeing at ss 105 C and eleven at ss 0 C, with residuals after trim of 5.00 and
   6.47 mV. At 4 ps it found none at either corner (3.14 and 3.11 mV). On a first sizing with
   four draws disagreeing at ss 105 C, the calibration decks of those four gave trims one code
   nearer the logic's at 1 ps, and 4 ps gave the 1 ps trims. At ss 0 C, 4 ps and 1 ps gave the
   same trims for 15 of 16 slicers in four draws, and the one that moved (seed 3, pe) went
   from 30 to 29, the logic's own trim. The offset bench now runs SS models at 4 ps, which
   costs 517 against 431 CPU s at ss 105 C and 637 against 493 s at ss 0 C. The earlier DAC's
   disagreeing draw (seed 13, pe) still disagreed at 1 ps, so its miss was the circuit's and
   not the time step's.

A bracket within rounding of the resolution crashed the bisection
   ``dacstep.bisect`` kept a code open when its bracket was wider than the resolution by a
   rounding error, while the level planner gave it no level, so the deck builder met an empty
   list. Both now use the same count of needed levels.

The block runs simulated the whole slice
   The pulse response and the clock insertion runs held all 897 devices of rx_slice, although
   with both clocks low nothing behind the slicers moves. With the slicer bisection they took
   36 % of the lane bench. The pulse run now keeps the front end, the clock buffer and the
   slicers (99 devices) and the clock run adds the devices on ck (257), which moved the tt
   pulse by 11 uV and the insertion delay by 0.006 ps. The outer DAC codes, which only set the
   step, stop at a 2 mV bracket, and the lane compares its 160 bits from 16 UI after data
   reaches the pads instead of 48 (12 UI gave no error, 8 UI gave 76).

The lane still costs more than 300 CPU s
   Three attempts were recorded. The block-run cuts above brought the lane bench to 0.72 of
   its cost in a side-by-side run at tt (1027.9 against 738.2 CPU s on a loaded machine, about
   350 s at the sign-off run's load). A relative tolerance of 2e-3 saved under 2 % and was not
   kept. Counting the transistor lane's steps (``rusage``) showed 15046 time points for
   13.1 ns at 3.2 iterations each, 89 % of the time in device evaluation, so with the time
   step held at 1 ps its cost follows devices times simulated time. What is left is fewer bits
   than 160 or fewer devices (the four DACs hold 340 of the 897).

The first DAC fault crashed the slicer bench at ss 0 C
   The first planted fault drew only the positive bit-5 unit with two fins. Its reach fell to
   145.9 mV at tt, but at ss 0 C the slicer deck lost its operating point ("timestep too
   small"), and a crash is no catch. With both bit-5 units at two fins the deck converges at
   every corner and the reach falls to 132.2 to 137.8 mV.

The lane cost 780 CPU s at tt, two thirds of it in the transistor lane
   We timed the parts of the lane bench at tt by calling its functions in turn and reading
   the CPU time of Python and of its children (``os.times``), on a machine loaded to 13 to
   15 on 8 cores, so the figures are high against CI's. The same code run by
   ``signoff sim signoff/moori.toml lane --corner tt`` printed cpu_s = 758.7.

   .. list-table::
      :header-rows: 1

      * - part
        - before (CPU s)
        - after (CPU s)
      * - pulse run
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
      * - reading and measurement
        - 0.3
        - 0.2
      * - total
        - 779.7
        - 593.0

   The DAC block runs searched every code over ±300 mV in three rounds. They now start at
   a guess, because a positive delvtrand strengthens its device and the offset lies close to
   dvt_n - dvt_p (within 0.4 mV for the seed-1 draw at tt), and the outer codes sit about
   2.6 mV a code away from code 0. The guess window is one round of 9 levels at the code's
   resolution, and a round without a flip tries 24 mV around the guess and then the whole
   span. Each code now takes one deck. The offsets moved by 0.14 to 0.51 mV and the steps
   by up to 0.041 mV a code, inside the brackets of both searches, and mo's trained code
   went from -9 to -10. The lane now runs 184 UI, which leaves 17 words (136 bits) at tt.
   At tt the eye height stayed at 245.37 mVppd, the eye width went from 0.951 to 0.956 UI
   (mo's code), the latency from 11.810 to 11.811 UI and the energy from 0.09632 to
   0.09629 pJ/bit. The model's eye height stayed at 243.06 mVppd and its held width went
   from 0.947 to 0.952 UI. The training's CPU is mostly Icarus's own, since cocotb's
   profile put 6 s of it in Python (2 s in ``AnalogSide.word``), so the harness was left
   as it was. The sign-off command then printed cpu_s = 578.3 at tt (against 758.7), 548.1
   at tt with doubled wire, 562.5 at ss_cold and 590.1 at ss_cold with doubled wire, each
   with 0 errors in 136 bits and no training failure.

A behavioural clock stopped the lane with "timestep too small"
   A PULSE source sets four breakpoints a period, and ngspice restarts at a tenth of the
   step after each. Drawing the same trapezoid with a B source cut the first 4 ns of the tt
   lane from 4585 to 4171 time points and from 156.5 to 136.4 CPU s, with the slicer input
   within 0.15 mV and the demux outputs' edges within 0.02 ps. The whole tt lane then
   stopped with "timestep too small" at 8.475 ns, so the clock stays a PULSE. A trtol of 20
   and gear integration left the time points where they were (4583 and 4585), and the
   transmitter as a B source with ``pwl()`` brought them to 4024 without saving CPU.

The offset bench cost twice its CPU share
   The bench took 1000 and 1164 CPU s at ss 105 C and ss 0 C in the clean-clone CI run, against a
   share of 500 s a corner. We counted each run's CPU on two draws at ss, with ngspice's
   ``rusage`` for the time points. A draw was one calibration transient (473 devices for
   3.07 ns, 691 time points at about four Newton iterations each, 18.5 CPU s) and four bisection
   decks (249 devices for 1.28 ns, 4.3 s each). The nominal step took 12 s a corner and the
   logic's 32 calibrations about 23 s. Device evaluation took over 90 % of every transient, so
   the cost follows devices times time points. The front end is 27 of the 473 devices, and
   sources at its common mode in its place saved 3 %. It stays in the deck, and the transmitter
   now sends static logic 0 into the pads through calibration, which is the worse mean leak at
   both slow corners in the front-end bench. PRBS7 gave the same trims and thresholds on two
   draws at the same cost.

   Four changes went in. None of them moved a trim, or a threshold by more than the bisection's
   0.8 mV grid, on seeds 1 and 2 at ss.

   - The bisection tries eight levels over 5.6 mV instead of nine over 6.4 mV, centred on the
     code-0 guess and 0.65 of a step under zero at the trim. That is still one round at 0.8 mV
     for 125 of 128 slicers at ss and 122 at ss 0 C.
   - The slicer deck's input levels move on tanh steps rather than PWL ramps. The ramps'
     breakpoints fall in the reset phase and cost a quarter of the deck's time points (314
     against 229 for a seven-level deck).
   - The check step only sets cal_fail at a rail, so it runs only when a slicer sits at one.
   - The first step counts its second period, since the operating point already holds code 0.

   .. list-table::
      :header-rows: 1

      * - run (32 draws)
        - corner
        - CPU s
        - residual after trim
        - before trim
        - logic disagreements
      * - clean-clone CI run of commit d3a1b71, bench before the changes
        - ss / ss 0 C
        - 1000 / 1164
        - 4.16 mV at ss
        - not read
        - not read
      * - bench before the changes, on this machine with one worker, rx_term with the short
        - ss
        - 1028
        - 4.16 mV
        - 73.2 mV
        - 0
      * - the same
        - ss 0 C
        - 1178
        - 4.10 mV
        - 74.0 mV
        - 0
      * - ``signoff sim signoff/moori.toml offset`` with two workers, rx_term with the
          isolating switches
        - ss
        - 829
        - 4.17 mV
        - 73.6 mV
        - 0
      * - the same
        - ss 0 C
        - 1089
        - 4.09 mV
        - 73.6 mV
        - 0

   Against the earlier bench on the same machine, the cost fell to 0.81 of it at ss and 0.92 at
   ss 0 C, where 6 slicers (3 at ss) took the wider search. Three trims of 128 at ss and four at
   ss 0 C moved by one code, with the new rx_term and the transmitter in the same runs, and the
   worst residuals stayed within the grid. The share of 500 s is not met. The calibration
   transients alone take 14 to 16 s a draw at ss, 450 to 500 s for 32 draws. Their length is
   set by the two settling periods after each code change and their time points by the 8 ps
   step with the clock's breakpoints, and the next two notes show why neither was cut.

Settling of one period moved trims by a code
   With one settling period after each code change from the fourth step on, seed 3 at ss came
   out a code off at two slicers, and with one period at every step seed 13's pe came out at 32
   against 28. Three periods gave the same trims as two on seeds 1, 3 and 13, but seed 21's me
   came out at -21 against -20, so two periods already leave some DAC settling in the
   transistor trims. The bench keeps two.

A clock without breakpoints made the 8 ps step wrong
   An 8 GHz clock source built from tanh edges or from three harmonics, in place of the 12 ps
   PULSE, cut the calibration transient from 691 to 417 time points and its CPU by about a
   quarter. At an 8 ps step both flipped me's decision at code 10 of seed 1 at ss, about 1.8 mV
   from its threshold, while the tanh clock at a 1 ps step gave the PULSE clock's trims. The
   PULSE clock's breakpoints keep the 8 ps step right at the slicers' clock edges, so it stays.

The residual bisection took four decks a draw
   Each draw bisected every slicer in a deck of its own, with code 0 and the trim side by side
   over eight levels, so a draw took four slicer decks of 249 devices. At code 0 the threshold
   came out within 0.4 mV of dvt_n - dvt_p for every slicer at ss and at ss 0 C, so two levels
   0.4 mV either side of that guess find it on the same 0.8 mV grid. A deck runs as many
   periods as its longest row, so code 0 now gets a deck of its own, three periods long, and
   the trims get another. Each holds all four slicers (483 devices), and an entry whose window
   finds no flip goes on to the wider window alone. Four slicers in one deck cost nothing
   extra in time points. For seed 1 at ss the trim deck took 944 Newton iterations and 256
   time points, against 932 and 256 for one slicer with two codes. None of the 64 four-slicer
   decks at ss 0 C needed more than the first shunt to find its operating point.

   Over the 32 draws at ss and at ss 0 C no trim and no residual moved. Three thresholds at
   code 0 at ss and six at ss 0 C moved by 0.38 mV, within the grid. Those were the slicers
   whose trim had missed its window, which used to send code 0 to the wider search as well.
   A draw's bisection now costs about 8 CPU s at ss and 11 s at ss 0 C, against 13 and 15 s.

Every offset deck failed its direct operating point
   The calibration deck and the slicer decks spent 100 Newton iterations on the direct solve
   of the operating point, which never converged, before dynamic gmin stepping found it. That
   was a tenth of a slicer deck's iterations and 4 % of a calibration's at ss. The decks now go
   straight to gmin stepping (``noopiter``). For seed 1 at ss every printed figure of the
   calibration and of a slicer deck came out the same to the last digit, and no trim moved
   over the 32 draws at either slow corner. At ss 0 C gmin stepping itself still takes 512
   iterations of the calibration's 3285 and 155 of a slicer deck's 462 to 1088.

Source stepping, a longer step and Gear integration moved the calibration
   We tried four other ways to cut the calibration's iterations on seed 1, and kept none.
   Source stepping for the operating point (``gminsteps=0``) cut the calibration at ss 0 C
   from 3285 to 2888 iterations, but at ss it took 1783 iterations for the operating point
   alone. It also left the first step's decided outputs up to 8 mV away, because the select
   latches can start in either state. A gmin factor of 3, 30 or 100 in place of 10 cut the
   operating point at ss 0 C to 296 to 381 iterations and moved those outputs by 6.7 mV in the
   same way. A 10 ps step ceiling took 2887 iterations for 523 time points against 2436 for
   585 and flipped the last decision of pe and mo, and at 12 ps the run stopped early. Gear
   integration flipped me's last two decisions. The time points follow the clock's
   breakpoints. 175 of the 584 steps sit at the 8 ps ceiling and about 200 lie under 2 ps,
   where ngspice restarts after each of the clock's four corners a period.

One settling period at the first or the last bit moved trims
   The calibration transient is 20 clock periods, two settling periods and one counted period
   a bit, with one settling period at the first. With one settling period at the last bit,
   seeds 9, 10, 12, 14 and 20 of the first 20 at ss came out a code off at one slicer each,
   and one period at the last two bits moved the same slicers and one of seed 27. Counting
   the first bit's first period, since the operating point already holds code 0, moved one
   slicer of seeds 13, 15 and 18 by a code. Each would have saved 5 % of the calibration, and
   all were dropped.

The offset bench still costs more than its 500 CPU s
   With the bisection in two decks a draw and gmin stepping first, the bench took 754 CPU s at
   ss and 1007 at ss 0 C. The trims, the residuals and the logic's trims were those of the
   bench before, and three and six thresholds at code 0 moved by 0.38 mV. The runs below were
   made one after the other on the same loaded machine, where the same bench at ss 0 C took
   964 CPU s with one worker and 1007 with two. Newton iterations times devices are steadier,
   and by them a draw's bisection costs 40 % less at ss and 36 % less at ss 0 C.

   .. list-table::
      :header-rows: 1

      * - run (32 draws)
        - corner
        - CPU s
        - residual after trim
        - before trim
        - logic disagreements
      * - ``signoff sim signoff/moori.toml offset``, bench before (commit f12ed8e)
        - ss
        - 977.0
        - 4.17 mV
        - 73.6 mV
        - 0
      * - the same
        - ss 0 C
        - 1078.8
        - 4.09 mV
        - 73.6 mV
        - 0
      * - ``signoff sim signoff/moori.toml offset``, bench after
        - ss
        - 753.6
        - 4.17 mV
        - 73.6 mV
        - 0
      * - the same
        - ss 0 C
        - 1006.6
        - 4.09 mV
        - 73.6 mV
        - 0

   What is left is mostly the calibration transient, which the trims depend on in every
   detail that we tried to change. For seed 1 one draw cost the following (ngspice ``rusage``,
   CPU s on the same machine).

   .. list-table::
      :header-rows: 1

      * - deck
        - devices
        - ss
        - ss 0 C
      * - calibration transient, 2.57 ns
        - 473
        - 14.9 (2436 iterations)
        - 16.1 (3285 iterations)
      * - code 0, four slicers, two levels
        - 483
        - 2.0 (338 iterations)
        - 3.2 (462 iterations)
      * - trims, four slicers, eight levels
        - 483
        - 6.2 (944 iterations)
        - 7.8 (1088 iterations)

   The 32 calibration transients alone take about 480 CPU s at ss and 515 at ss 0 C, so the
   share of 500 s a corner can't be met while the bench runs 32 draws through the same
   transient at each slow corner. The nominal step (four decks, about 12 s) and the logic's
   calibrations in Icarus (about 17 s) were left as they were.

The timing bench spent 60 % of its CPU in the window decks
   The bench took 683, 646 and 629 CPU s at ss, ss 0 C and ff (``signoff sim
   signoff/moori.toml timing --corner NAME`` at commit f12ed8e on a loaded machine), against
   its share of 380 s a corner. We reran copies of the ss decks with ngspice's ``rusage``.
   The arrivals run (about 1,240 devices for 4.1 ns) took 265 CPU s in 5,355 time points at
   three Newton iterations each. Each of the seven window decks holds 244 devices for 0.75 ns
   and still took about 60 CPU s, 2,883 time points at seven iterations each. The ten
   replayed clocks were PWL sources with about 1,100 corners in all, one every 0.7 ps, and
   ngspice puts a time point on every corner and shortens the step after it.

The replayed clocks are B sources
   A B source's ``pwl()`` follows the same points and sets no breakpoints. The first window
   deck at ss then took 919 time points and 21.4 CPU s against 59.7. A whole search at ss
   with the B sources found every offset within 0.011 ps of the PWL clocks' result.

A 100 pA current tolerance cut the window decks' Newton iterations
   With the B sources a window deck still took 7.7 iterations a time point. A 1 Tohm shunt on
   every node, a gmin of 1e-10, a vntol of 10 uV and a chgtol of 1e-13 left them where they
   were. An abstol of 100 pA (the default is 1 pA) brought the deck to 2.9 iterations a time
   point and 6.6 CPU s, and moved no edge by more than 0.01 ps. An abstol of 1 nA saved
   nothing more. The arrivals run took 16,144 iterations against 16,408 with 100 pA (258
   against 265 CPU s), so only the window decks loosen it.

A step ceiling above 1 ps garbled the window decks
   With a 2 ps ceiling the first window deck ran in 539 time points, but a retimer output
   reached 4 V and the run stopped at 0.52 ns, as the lane did at 2 ps. A 1.5 ps ceiling and
   2 ps with Gear integration put 3.8 and 9.7 V on the test nets. Gear integration at 1 ps
   saved nothing. The decks keep the 1 ps step.

A narrower first bracket saved no deck at ss
   We started each bisection on (0, 40) ps instead of (-20, 60) ps, on the same 0.625 ps
   grid, so that six decks would give the answer of seven. It did so at ss 0 C and ff. At ss
   the fall offsets ran off the top of the bracket, because the search moves the edge at the
   test driver's input, which reaches the cell 8 to 15 ps later. The search planned edges
   near 50 ps there (34.7 ps at the pins), so the widened bracket cost more decks than it
   saved, and one widened deck with an edge near 60 ps stopped with "timestep too small" in
   the second stage's hold latch, at the default tolerance too. A deck costs about 8 CPU s
   now, so the search keeps its range and seven decks.

Shortening the arrivals run moved the margins
   With cheap window decks the arrivals run is most of the bench. Cut at 3.85 ns (4 UI less)
   the ss waveforms gave the first-to-second demux hold margin 0.20 ps higher, and cut at
   3.1 ns the edge hand-off's hold margin moved by 0.56 ps, because the worst transitions are
   spread over the whole pattern. The run keeps its 64 UI.

B sources in the arrivals run moved offsets by a bisection step
   The PULSE clocks and the PWL slicer inputs put about 1,250 time points beyond the 1 ps
   ceiling into the arrivals run. Drawn as the same trapezoids by B sources (commit 3ed71c8),
   the ss run took 4,119 time points and 190 CPU s against 5,355 and 265, and moved no edge of
   the recorded nets by more than 0.04 ps. B sources for the slicer inputs alone saved 9 %.
   The whole bench then took 248, 270 and 285 CPU s at ss, ss 0 C and ff, and the rows'
   figures moved by at most 0.04 ps. At ss 0 C, though, four of the 18 sampling offsets moved
   by one 0.625 ps step of the bisection, and the select latch to retimer setup margin with
   them (57.14 to 57.78 ps), although the recorded clocks had moved by about 0.02 ps. The
   bench went back to the PULSE and PWL sources.

The replayed clocks' 8 mV simplification moves offsets by a step
   The replay keeps only the points of a recorded clock needed within 8 mV, and an edge
   rises about 55 mV a picosecond, so which points are kept moves parts of an edge by up to
   0.15 ps when the recording changes a little. We reran the window search at ss 0 C with a
   0.5 mV tolerance on both recordings above. They then agreed within 0.04 ps in every
   figure, and each differed from its own 8 mV search by one step in two to four offsets.
   The tighter tolerance costs the search about 10 % more CPU (74 against 65 s). It was not
   taken here, because it moves figures by a step against the present bench.

The timing bench costs about 310 CPU s a corner
   With the B sources and the looser current tolerance in the window decks the bench met its
   share at every corner. The figures are from ``signoff sim signoff/moori.toml timing
   --corner NAME`` before and after, on the same loaded machine (schematic).

   .. list-table::
      :header-rows: 1

      * - corner
        - before (CPU s)
        - after (CPU s)
        - ``margin_ps`` before / after
        - largest change of any figure
      * - ss
        - 683.3
        - 302.9
        - 27.557 / 27.559 ps
        - 0.011 ps
      * - ss 0 C
        - 645.6
        - 319.6
        - 33.012 / 33.022 ps
        - 0.010 ps
      * - ff
        - 629.4
        - 310.6
        - 32.193 / 32.187 ps
        - 0.015 ps

   The arrivals run is now about 85 % of the bench (258 to 265 CPU s at ss), and the seven
   window decks take 54 to 65 CPU s. At tt the bench took 279.7 CPU s against 595.2, with no
   figure moved by more than 0.017 ps. At ss with every wire load doubled (``--at
   wire_ff=0.3``) we ran the former window search on the new bench's arrivals. All figures
   agreed within 0.006 ps but one offset, rt_ed's for a falling edge, which moved by one
   bisection step (36.54 to 35.89 ps), and the edge latch to retimer setup margin with it
   (38.72 to 39.36 ps). ``margin_ps`` stayed at 8.56 ps.

KLU stopped the arrivals run once the coarse DAC bits had drain switches
   In the clean-clone sign-off run of commit b2ab3fe the timing bench's arrivals deck stopped
   with "timestep too small" 162 ps into the run at ss 0 C and ff (trouble at pid_n and at an
   edge DAC line), and the three timing rows had no value at those corners. A 1 Gohm shunt on
   every node stopped at the same point. The same decks with the Sparse solver ran to the end
   (117 and 127 CPU s for the arrivals run). The DAC's own bench had seen the same failure
   with lvt and rvt coarse switches and none with slvt, so it met this only in the timing
   deck. Every timing deck now runs with KLU first and again with Sparse if KLU stops, so the
   corners where KLU runs keep their figures, and a deck that fails both ways still fails the
   bench. With it the bench at ff reads 39.53 ps of loop slack and a 30.81 ps margin.

The lane's held clocks run earlier than the swept phase table
   In the clean-clone sign-off run of commit 9f4afe3 the edge votes balanced at ss 0 C only
   (late shares 0, 0.18, 0.61 and 0 at tt, ss, ss 0 C and ff), with the crossings 0.76 to
   1.19 ps after the effective edge instant at the loop's mean code. Reading that run's lane
   waveforms, the mid-rail crossings of ck and cke at the slicers come 0.52 and 0.67 ps (tt),
   1.11 and 1.08 ps (ss), 1.10 and 1.15 ps (ss 0 C), 0.64 and 0.76 ps (ff) and 1.34 and 1.31 ps
   (ss, doubled wire) earlier than the phase table places the same code from the cki ramp. The
   table steps the code once a period, and a code read right after a step lands later than the
   same code held, as noted for ss 0 C when the table was built. Less that offset, the model's
   lock point lies within 0.3 ps of the transistors' at every corner. The fix is a table that
   reads held codes, for example one code held for a few periods at the end of the sweep to
   shift the whole table, but it was not built or run here. The rounding of the mean code to
   the lane's one code (up to 0.98 ps) stays, and with the crossings of a noiseless transient
   spread over about a ps it can still move the share outside 0.3 to 0.7.

   The table now reads the lock code held, and the lane's votes follow the loop's codes (the
   next two entries). With the held table the loop's mean code moved up by 0.42 to 0.58 codes
   (0.76 with doubled wire).

One held code moves the table near the lock
   A held-code run of the phase-table deck reproduces the lane's clocks. At tt code 49 held
   for eight periods read 0.50 ps (data) and 0.63 ps (edge, code 1) earlier than the sweep, and
   ss code 3 1.10 and 1.08 ps, as the lanes of commit 9f4afe3 had read. The offset is not the
   same at every code (0.85 ps at tt code 8 and 0.94 ps at code 30, 0.36 ps at ff code 20), so
   no single shift fits the whole table. The lane now runs the phase-table deck a second
   time with both interpolators held at the code where the loop first locks on the model
   (three periods after the ten settling ones, 32 to 34 CPU s), moves each table as a whole so
   that it reads the held delay there, and trains again (10 CPU s). The loop walks within
   three codes of its mean, where the offset changes by about a tenth of a ps.

A bang-bang loop votes over its limit cycle, not at its mean
   On the model the loop at lock walks a limit cycle of four to six codes, so on the chip the
   edge votes balance over those codes and the mean code is only their average. A noiseless
   lane held at the rounded mean reads every vote the same way unless the crossings straddle
   that one code. The lane's edge interpolator now plays the loop's codes, lowest first, each
   for the share of the vote window (UI 20 to 136 of the run) that the loop spent on it, with
   each change timed to its code's slot edge as in the sweep. ck stays at the rounded mean,
   so the data eye is read as before, and the crossing row times the crossings against cke's
   edges at the lane's own code, carried over the whole run. The lane's loop also trains with
   the chip's path and line delays now, as the logic bench's cases do, and the codes its
   limit cycle visits went from six to eight to seven to nine. Lanes run one corner at a time on commit a16d5f3 (schematic)
   gave late shares of 0.50 (of 26 votes), 0.43 (35), 0.46 (35) and 0.46 (26) at tt, ss
   105 C, ss 0 C and ff, and 0.51 (35) at ss with doubled wire, with the crossings -0.05, 0.16,
   0.18 and -0.68 ps after the effective edge instant (-0.96 ps with doubled wire). The
   crossing row reads 6.43, 9.52, 9.15 and 4.05 ps, so it is met at ff alone. On commit
   ae9d9a3, with the loop trained without the delays, the shares were 0.50, 0.43, 0.49, 0.46
   and 0.51.

Logic flow
----------

The runs named here are ``flow/run.sh`` runs of the stock ORFS flow for ASAP7 on ``rx_logic``.

The clock-recovery loop missed the word period by 247 ps
   With the loop added, the flow stopped at its timing gate after the clock tree with -247.5 ps
   of setup slack at the slow corner, on the path from the PRBS reference's history through the
   phase detector's counts, the vote and the lock count into ``cdr.locked`` (2.2 ns of logic in
   the 2 ns word period). The timing repair after the tree ran more than 500 passes without
   closing it and cost 2,220 CPU s. The vote is now registered ahead of the loop filter and the
   lock count. The loop's delay from a sample to its code went from 3 to 4 words, the plan's
   limit, and the logic bench's clock-recovery cases still pass. The tolerated jitter at ss fell
   from 0.74, 0.62, 0.89, 1.86 and 12.7 UIpp to 0.62, 0.62, 0.74, 1.49 and 12.7 UIpp at 80, 40
   and 10 MHz, 4 MHz and 400 kHz, all well above the mask.

The word clock was also gearbox data
   ``ck_word`` was ``slot[1]`` of the gearbox counter, so the net that the word clock was
   created on also fed the counter's adder, and the timer saw clock-as-data paths into the ck2
   domain (2.0 ns arrival on an unbuffered net at synthesis). The word clock now has its own
   register, which toggles on itself and drives nothing but clock pins and the port. A copy
   written as ``slot[1] ^ slot[0]`` with a keep attribute was still merged with ``slot[1]`` by
   synthesis, and the toggle form was not.

The tree builder crashed on the word clock
   With the generated clock on the inverter behind the register's QN, clock tree synthesis
   ended in signal 11. The flow clones clock inverters next to their loads before it builds
   the tree, and the clock's own pin was cloned away. On QN itself it crashed too. The word
   clock now leaves through a gate that holds it low in reset (``word_clock & ck2_reset_n``),
   and the clock is created on that gate.

The word clock's tree was never built
   Placement buffers every output port, and with the buffer on ``ck_word`` the tree builder
   skipped the word clock's net as already buffered (CTS-0105), so one NOR2x1 drove 817 clock
   pins in 3.4 ns and post-tree repair met -3.2 ns that it could not fix. A pre-tree hook
   (``flow/pre_cts.tcl``) removes that buffer, and the tree now drives the port.

The gearbox crossing was checked for hold at the capture edge
   The timer checked ``packed_word`` into ``rx_word`` for hold on the edge that takes the word,
   against the word clock's divider and tree latency, and met -415 ps at the slow corner. Hold
   repair put in 685 buffers and still left -274 ps. The gearbox loads ``packed_word`` only on
   the edge where ``ck_word`` falls, two ck2 periods before the capture, so the SDC gives that
   path a setup multicycle of 2 and moves its hold check one ck2 period past the capture
   (``-start``). The slow corner's worst hold slack of that path is then 93 ps before repair.

The register port's hold counted from the ideal clock edge
   The host runs on ``ck_word`` as it leaves the block, some 320 ps after ck2 at the slow
   corner, while the port budgets counted from the clock's ideal edge. The budgets now count
   from the clock at the ``ck_word`` port (``-reference_pin``). The leaf registers sit about
   180 ps later than the port, so hold repair delays the register inputs (263 buffers at the
   slow and fast corners together).

Reports redirected with ``>>`` stopped the timing session
   ``report_units`` takes no redirection (STA-0564), so the per-corner session's report is
   its own output, written by ``flow/run.sh``.

The flow stopped at once under ``make check``
   With the tests moved beside the sign-off run, ``make check`` runs its targets with ``-j3``,
   and the jobserver and flags in ``MAKEFLAGS`` reached the flow's own make through the bench.
   Its steps then ran at once and it stopped at floorplan ("No rule to make target
   2_1_floorplan.sdc") on the first clean-clone CI run. ``flow/run.sh`` now clears the parent
   make's flags before it calls the flow.

The detailed router sets the flow's cost
   The flow took 21 minutes and 55 CPU minutes with four threads on a loaded machine. The
   detailed router alone took 36 CPU minutes, 13 and 15 of them in its first two iterations
   (1653 and then 167 violations, end-of-line keep-outs on M2 above all). Three attempts were
   recorded to cut it. A core of 35 % and a placement density of 0.5 in place of 45 % and 0.6
   gave the same first iteration (13 CPU minutes, 1730 violations). Padding each cell by a site
   (two while placing) cut the router's pin access from 54 to 79 s to 8 s, but its first
   iteration still took 15 CPU minutes (1614 violations). Leaving out the flow's stage reports
   and IR-drop analysis saved a few seconds a stage. The flow now takes about 11 minutes and
   2532 CPU s with eight threads on an idle machine (``signoff sim signoff/moori.toml flow``). The layout fault stops the router after two passes, which
   still cost 31 CPU minutes, so the fault's run costs about as much as the row's. CI runs both,
   and with the tests moved beside the sign-off run it took 41.6 minutes on a clean clone of
   commit d3a1b71 (spec checks 1657 s, faults 820 s), an open item (``ci_time`` in
   ``signoff/pending``).

The layout fault routed the logic a second time
   The layout fault capped the detailed router at one iteration, so its copy still went
   through synthesis, placement, the clock tree and the router's first passes, and CI paid for
   about two routes. The fault now raises the core utilization from 35 to 85 %. With the cells'
   placement padding, global placement then finds 145 % utilization and stops the flow
   (GPL-0301) before any routing. The flow bench has no report to read, prints the flow's first
   error and fails, so no flow row is measured. On a patched copy, ``signoff sim
   signoff/moori.toml flow`` took 117 CPU s and under three minutes.

The layout fault was a crash, which sign-off does not count
   With the core at 85 %, the fault's copy stopped in global placement and the flow bench
   exited with 1, so sign-off's fault check found no value for ``flow_violations`` and did
   not count the fault as caught. The flow bench now times the placed design with its clock
   tree and its post-tree repair (``4_cts.odb``) at the slow and fast corners, one session a
   corner with parasitics estimated from placement. If a setup or hold slack is negative
   there, the logic is not routed, because the route only adds wire delay to what repair
   has already left. The bench then prints the placed design's slack and derate under the
   routed figures' names, ``routed = 0`` and no router figure, and exits 0. A routed run
   prints ``routed = 1``, and both print the gate's slack as ``cts_setup_slack_slow_ns`` and
   so on.

   The layout fault is now an SDC slip (``tests/faults/flow_d_delay_from_demux_clock.patch``).
   It counts d's input delays from the demux clock's rise, which adds the 125 ps by which
   ck2_logic lags it. On a patched copy the gate found -73.2 ps of setup slack at slow and
   -54.0 ps at fast, both from d into the gearbox, and the bench took 344 CPU s, 30 of them
   in the gate (``FLOW_THREADS=2 benches/flow.py``). We did not try a ck2 period written in
   ns (0.5), because every path would fail and post-tree repair would work on all of them.
   The clean design passed the gate with setup slack of 39.2 and 65.8 ps and hold slack of
   34.2 and 10.9 ps at slow and fast. Its route went on as before (0 violations, setup slack
   43.5 and 67.3 ps and hold slack 51.6 and 14.4 ps at slow and fast, 5 % derate), and the
   whole bench took 3930 CPU s with two threads on a loaded machine, 31 of them in the gate.

Fewer flow threads saved little CPU
   We ran the flow with two threads and then with one (``FLOW_THREADS``, the flow's
   ``NUM_CORES``) on a loaded machine, to see whether the detailed router's cost falls with
   fewer threads. It hardly does. The router's first two passes took 1030 and 1009 CPU s with
   two threads and 998 and 987 CPU s with one, with the same 1614, 95 and 37 violations after
   the first three passes. The two-thread run cost 3193 CPU s in 57 minutes and the one-thread
   run 3062 CPU s in 67 minutes, against 3163 CPU s with eight threads in the clean-clone CI
   run of commit d3a1b71. Both gave the eight-thread run's figures (0 violations, setup slack
   84.3 and 192.4 ps and hold slack 49.1 and 13.5 ps at slow and fast, 5 % derate, 7816
   cells). The flow now takes one thread a core (``nproc``), which is eight here and two on a
   2-core machine, because one thread would keep the flow alone past CI's 30 minutes.

The flow ran on one thread under sign-off
   The first clean-clone CI run of this round (commit 7e6a73d) routed on one thread and was
   stopped after 34 minutes in the router's second pass, with every other bench done. The
   sign-off command sets OMP_NUM_THREADS=1 for the benches it starts, and ``nproc`` follows
   that variable, so ``flow/run.sh`` handed the flow one core. The script now counts the cores
   with the variable taken out of nproc's environment, so the machine's CPU affinity still
   sets the count. The clean-clone run of commit ea652f3 then routed on eight threads, and
   its flow bench took 4006 CPU s, against 2532 CPU s for the smaller design of the former
   constraints (7816 cells, 8084 now). The whole ``.ci/run`` took 32.4 minutes and
   12,728 CPU s, which stays open as ``ci_time`` in ``signoff/pending``.

CI came within its 10,500 CPU s
   The clean-clone run of commit 4d10a17 took 8,438 CPU s (user 8,254, system 184) and 22.2
   minutes on 8 cores, and ``ci_time`` left ``signoff/pending``. Since commit 9f4afe3 (11,557
   CPU s) the logic bench's harness and model lost about 40 % of their CPU with no result
   changed, and ``.ci/run`` gives every bench one OpenBLAS thread, where numpy had started a
   spinning thread on every core in every Python process. The figure depends on the machine's
   load, though. The run of commit b2ab3fe, with the same benches bar the timing fix and with
   other runs beside it on the machine, took 10,512 CPU s, its lanes 786 to 808 CPU s a run
   against 606 to 643, and its flow 3,164 against 2,527. The run was not repeated pinned to
   2 cores this round.

The router's three full passes set its cost
   The detailed router rips up and reroutes every net of every tile that holds a violation in
   its first three passes, and only then works on the violations alone. Each full pass costs 15
   to 19 CPU minutes on ``rx_logic``, so its cost only falls when a pass leaves fewer violations
   behind, and the last few violations decide whether the small-tile passes run. The clean-clone
   run of commit 5a318d2 spent 2878 of the flow's 3553 stage CPU s in ``5_2_route`` with eight
   threads: 1589, 142 and 79 violations after the full passes, then 8 violations that took a
   stubborn-tile pass of 10 CPU minutes. Global routing had put nearly all wire on M2 and M3 (29
   and 27 % of their capacity, 4 % on M4 and nothing above M5), and most violations of the first
   pass were end-of-line keep-outs, rechecks and shorts on M2, the layer that also carries the
   pin access. A 40 s profile of the first pass showed the tiles' setup (grid graph, design-rule
   engine, memory allocation) taking about as much time as the maze search itself.

   We routed copies of that run's clock-tree database again on one thread each, changing one
   setting at a time, with the machine fully loaded. The CPU figures are the router's own
   per-pass lines:

   .. list-table::
      :header-rows: 1

      * - global routing setting
        - violations after each pass
        - router CPU per pass (min:s)
        - outcome
      * - platform (25 % off M2 to M7), the baseline
        - 1589, 142
        - 17:23, 18:17
        - stopped in the third pass
      * - top routing layer M5 instead of M7
        - (first pass only)
        - 5 % less time to 30 % of the first pass
        - stopped, too small to tell from the load
      * - M2 80 % and M3 50 % off, M4 to M7 25 %
        - 1182, 91, 16, 0
        - 14:35, 18:13, 3:41, 0:32
        - routed with no violation, 37:02 in all
      * - M2 90 % and M3 70 % off, M4 to M7 25 %
        - 1069
        - 15:20
        - stopped after the first pass

   The flow now derates M2 and M3 (``flow/fastroute.tcl``). Global routing then lifts wire to M4
   and M5 (M2 demand falls from 22,767 to 9,348 and M4 demand rises from 3,455 to 15,684), and
   the router leaves 16 violations after its full passes, which one guide-tile pass clears, so
   the stubborn-tile pass no longer runs. The placement did not change, since the placer's
   routability mode stops at its first check either way, and the whole flow's global routing
   gave the copies' demand on every layer. ``FLOW_THREADS=2 signoff sim signoff/moori.toml
   flow`` then took 3236 CPU s (2496 of them in ``5_2_route``) and 38.7 minutes on the loaded
   machine. The run met every flow row (0 violations, setup slack 44.0 and 67.5 ps and hold
   slack 36.0 and 4.8 ps at slow and fast, 5 % derate, 8085 cells), against 3651 CPU s for the
   eight-thread clean-clone run. The full passes still cost what they did, and pass times moved
   by up to 40 % with the machine's load, so the saving is the stubborn-tile pass and part of
   the first pass.

   Placement costs less with fewer threads. Global placement took 112 CPU s with two threads
   against 331 CPU s with eight in the clean-clone run, most likely because idle threads spin
   between its many short parallel loops. With ``OMP_WAIT_POLICY=PASSIVE`` the two-thread
   placement took 109 CPU s in place of 116 and wrote the same database.

Clock recovery failed the timing gate
   With the clock recovery merged (placement sees 9888 instances in place of 8025, on a core of
   3193 in place of 2612 um2), the gate found -247.5 ps of setup slack at the slow corner, on a
   word-clock path from ``check.ref_history[24]`` to ``cdr.locked`` whose logic takes 2.2 ns of
   the 2 ns word period. Setup at fast (71.6 ps) and hold at both corners (39.0 and 11.4 ps)
   passed, and the flow stopped before routing, as it should. Post-tree repair spent over 500
   passes on that endpoint without moving it past -241 ps, so ``4_1_cts`` took 2220 CPU s and
   the bench 2625 CPU s in 28.9 minutes with two threads (``FLOW_THREADS=2 signoff sim
   signoff/moori.toml flow``). The lock detector needs fewer logic levels, or a register
   between the history and ``locked``, before the routed layout of the merged logic can be
   measured.

   The layout fault, run on a patched copy of the merged tree, failed its gate at -237.2 ps at
   slow on that same path, with its own path (``d[2]`` into ``packing[18]``) at -58.3 ps, so it
   will still be caught once the design passes. Its repair churned the same way and the bench
   took 1423 CPU s, against 344 CPU s before the merge.

The flow's cost with clock recovery
   With the registered vote, ``FLOW_THREADS=2 signoff sim signoff/moori.toml flow`` on commit
   f12ed8e took 3556 CPU s in 41.9 minutes on the loaded machine and gave the figures of the
   clean-clone run of commit cc25f55 exactly (0 violations, setup slack 53.1 and 77.2 ps and
   hold slack 27.8 and 9.1 ps at slow and fast, 10,133 cells). The detailed router took 2781
   CPU s of it:

   .. list-table::
      :header-rows: 1

      * - router step
        - violations after it
        - CPU s
      * - pin access
        -
        - 44
      * - first full pass
        - 1357
        - 1114
      * - second full pass
        - 106
        - 1252
      * - third full pass
        - 27
        - 259
      * - two guide-tile passes
        - 0
        - 44

   The other flow steps took 638 CPU s, most of it in placement (176), global routing with its
   repair (157) and the clock tree (119), and the timing sessions and the script's own calls
   took 137 s. Every OpenROAD step spends about 10 s reading the Liberty files, so even the
   floorplan's macro step, which has no macro to place, costs 11 s.

A repair pass costs as much as a full pass
   The first pass leaves violations in nearly every one of the router's tiles of 7 by 7 gcells
   (1357 violations over 256 tiles), and a tile that holds one costs about as much whatever the
   next pass does in it. We routed that run's global route again in the router's single-step
   mode and ran the first repair row of its schedule (rip-up of the nets with violations only,
   up to eight maze passes) in place of the second and third full passes. That pass took 1290
   CPU s on one thread and left 119 violations, against 1252 s and 106 violations for the
   second full pass. The targeted repair pass of later OpenROAD versions (tiles of 5 by 5
   gcells, nets with violations only, guides followed) ran a little slower than the first pass
   on two threads and was stopped at 40 % of its tiles. The router keeps its own schedule.

Routing only up to M5 gave no cheaper pass
   Global routing put 0.4 % of the wire on M6 and none on M7, so we stopped routing at M5
   (``MAX_ROUTING_LAYER``), which takes the two upper layers out of every tile that the router
   works on. From the same clock tree the first pass took 1067 CPU s in place of 1114 s on two
   threads, with 1310 violations. A whole run on a copy with M5 as the top layer and the
   passive threads of the next note took 3387 CPU s and met every row (setup slack 61.8 and
   76.9 ps, hold slack 38.7 and 9.4 ps at slow and fast, 10,118 cells). Its full passes took
   1053, 1276 and 216 CPU s. The two runs without it routed the same layout, yet their second
   passes took 1252 and 1442 CPU s, so the load alone moves a pass by 15 %. Most of the
   saving came from a shorter tail (19 violations after the third pass and one guide-tile
   pass), which a slightly different placement can give either way. M6 and M7 stay in use.

Idle threads spun in global placement
   The flow script now sets ``OMP_WAIT_POLICY=PASSIVE``, so idle OpenMP threads sleep at once
   instead of spinning. With eight threads, global placement of the same design took 86 CPU s
   in place of 249 and wrote the same database, while the clock tree (103 and 99 s) and global
   routing (146 and 154 s) barely moved. With two threads the whole flow took 3589 CPU s in
   34.5 minutes and gave the figures above exactly. The steps outside the detailed router took
   586 CPU s in place of 638, but the router's identical passes took 2876 CPU s in place of
   2781 under a different load.

   The layout fault on a patched copy with passive threads still stopped at the gate, at
   -49.6 ps of setup slack at slow (``d[6]`` into ``packing[14]``) and -39.6 ps at fast
   (``d[1]`` into ``packed_word[25]``), and its bench took 430 CPU s in 6.0 minutes.

   The plan's 3000 CPU s are out of reach with this router. Its first two full passes cost
   about 1100 and 1250 CPU s whatever we changed, and the rest of the flow about 800 s, so the
   flow costs about 3400 to 3600 CPU s on a loaded machine. With eight threads we expect about
   3600 CPU s, the 3767 s of the clean-clone run less the placer's spinning. Only fewer cells or
   a router that repairs the first pass's violations for less than a full pass would meet it.

The interpolator lines' 500 ps bound failed at the timing gate
   With the loop delay counting the interpolator lines' clock-to-output, the SDC first bounded
   them at a quarter of the word period (500 ps). A synthesis timed with ideal clocks put them
   at 110 to 148 ps, but the placed design with its clock tree failed the gate at -286.8 ps of
   setup slack at the slow corner (``cdr.data_thermometer[9]`` to ``pi_data_thermometer[9]``),
   because the bound counts from the word clock's edge at the ck2 pin and the word clock's
   divider and tree alone take about 620 ps. The bound is now 900 ps, the logic bench's analog
   side applies a code 900 + 125 ps after its word clock edge, and the loop delay with the
   analog path reads 3.93 words (logic bench on commit dbb424b). The flow on that RTL and SDC
   then routed with 0 violations, 43.4 / 42.5 ps setup / hold at slow and 66.6 / 11.3 ps at
   fast, 10,807 cells, in 3,277 CPU s with four threads (``benches/flow.py``, commit dbb424b).

Netlist reading
---------------

A continuation after a comment was lost
   The block-run and timing benches joined a ``+`` line to the line directly above it, so a
   continuation after a comment or a blank line went into the comment and its nodes or
   parameters were dropped without an error. One joiner (``moori.spice.logical_lines``) now
   joins the last statement above, as ngspice does, and a continuation with nothing above it
   is an error. No circuit had the pattern, so no figure changed.

The decoded slice's supply turned into a parameter
   With the decoded lines as ports, the lane's call of rx_slice passes 161 nodes. The first
   lane at tt on the merged design ran in five minutes and failed with "the logic clock has
   fewer than three falling edges": every node inside the slice sat near 50 mV and the supply
   gave 20 uA, iref alone. ngspice's expanded listing showed every device's supply node
   written as ``{vdd}``. On a subcircuit call of more than 100 nodes ngspice replaces a node
   named like a parameter by the parameter's value (a call of 100 nodes was right, 101 was
   wrong, with ``.param vdd`` in the deck), and the corner's header defines ``vdd``. The lane
   now names its supply net ``vsupply``, and a test keeps every parameter name off the call.

Phase interpolator
------------------

The runs named here are interpolator bench runs (``moori.interpolator``), some of them cut to
the first 6 or 20 codes.

Inverter units mixed too fast and bunched the codes
   The first cut drove a 10 fF node per side from 16 one-fin rvt inverters, each fed from the
   I or Q slot by a transmission-gate mux. The node's 10-90 % time was 29 ps at tt, and the
   first five steps of quadrant 0 came to 0.1 to 1.0 ps against 1.95 ps, because the node had
   crossed before the second phase switched (finding C3 of the design review). A slew set by
   device drive also moves by a factor of 2.2 over the corners (a one-fin rvt nmos with vdd on
   its gate and half of it across: 45 uA at ff, 21 uA at ss 105 C). The units now reach the
   node through 82 kohm resistors, so the resistors and the mixing capacitor set its time
   constant. The first cut's two interpolators drew 540 uW at tt, and the present ones draw
   400 uW.

The restore's cross-coupled pair latched at the middle codes
   With the pair across the first restore inverters, the mixing node swung only 0.15 V at the
   middle codes at tt, and the clock stopped from code 7 to code 15. The inverters, driven
   75 mV either side of their threshold, could not flip the pair. Each first inverter is now
   coupled through 4 fF and biased at its own threshold by a feedback resistor, and the pair
   moved to the second stage. This also keeps the corners' shift of the inverter threshold out
   of the crossing.

Codes 0 and 16 read about 1 ps early
   The bench changes the code once a period while the slots stand at the same level, so that
   the unit that moves drives the same way from either slot. We first timed a quadrant's first
   code to the new quadrant's slots, which is mid-transition for the old ones, and the steps
   into codes 0 and 16 read 3.0 and 2.7 ps with 1.3 ps before them. The change now follows
   the old quadrant's slots there, and both steps read 1.9 ps. The sweep also starts one code
   below its first window, because the code held from the start stood 0.23 ps off the same
   code read after a step.

The first codes read 0.9 ps early at ss 0 C
   With a 100 kohm feedback resistor and six settling periods, the restore's coupling
   capacitors had not settled from the run's zero start, and the wrap from code 63 to code 0
   (the last window against the first) was 1.05 ps against 1.9 ps at the other quadrant
   boundaries. The resistor is now 60 kohm and the bench settles for ten periods, and the wrap
   reads 1.6 ps.

Smaller restore stages raised the steps into each quadrant at ss
   One-fin self-biased inverters, two-fin second stages and six-fin slot drivers took the two
   interpolators from 400 to 368 uW at tt with the steps unchanged there, but at ss 105 C the
   steps into codes 1, 16 and 17 read 3.0, 2.5 and 2.6 ps, against 1.9, 2.0 and 1.8 ps with
   the two- and three-fin stages and eight-fin drivers. The larger stages were kept.

The sweep reads a code up to 0.75 ps off the same code held
   At ss 0 C the mixing node does not settle within a half period (it swings 0.175 V at
   code 0), so each transition carries part of the one before, and in the sweep that one
   belongs to the code before. Runs with the lines held at codes 13 to 16 at ss 0 C gave 40.28,
   42.01, 43.39 and 44.45 ps, against 40.4, 41.8, 42.9 and 45.2 ps from the sweep, so the step
   into code 16 read 2.25 ps where the held codes give 1.05 ps. The codes before it, which follow
   a code one unit away, read within 0.5 ps. Two periods a code would give the node one more
   period to forget, at twice the bench's CPU, so the bench keeps one and its tables carry this
   error at the slow corners. Without a change after it, the last window (code 63) read 1.2 ps
   late and the wrap step 0.41 ps, so the sweep now steps once past its last window.

The bench costs about 270 CPU s a corner
   The final runs took 268 to 282 CPU s a corner on a loaded machine, against the 400 CPU s
   that the slicer, front-end and interpolator benches share. Two periods a code with the
   first cut's interpolators (552 devices, 424 now) and the real leaves on ck and cke (about
   290 devices) would have taken about 660 CPU s at tt, from a 6-code run. One period a code
   halves the simulated time. A 2 ps step ceiling took a quarter off and moved the steps by
   at most 0.1 ps against 1 ps in a 20-code run at tt, and 3 ps moved them by up to 0.3 ps.
   A relative tolerance of 3e-3 and Gear integration saved nothing. The loads take about 40 %
   of the CPU (20-code runs at tt with and without them, 120 and 73 CPU s). A single mixing
   node with a phase splitter would save a third of the interpolator's devices, but the
   restore's difference between rise and fall would then reach the ck/ckb duty cycle, so it
   was not taken.

The phase table did not start from an operating point
   We tried to start the phase-table deck from an operating point instead of ten settling
   periods. ngspice found none at tt or at ss 0 C. Gmin stepping, source stepping and the
   transient operating point all failed, with KLU and with Sparse, with a 10 Gohm shunt on
   every node and with nodesets at mid-rail on the restores' nodes, and KLU reported singular
   matrices at the restore's coupling node, at cke and inside a slicer. The restores'
   self-biased inverters and their cross-coupled pairs sit at their own thresholds in DC. The
   failed attempts cost about 1,340 CPU s (four operating-point runs at tt stopped after 300 s
   each). The deck keeps its zero start and its ten periods.

Five settling periods left the first codes 0.4 ps early at ss 0 C
   From the zero start with five settling periods instead of ten, the phase-table run at ss 0 C
   cost 233.3 CPU s against 255.6 (user time), but data code 0 read 0.31 ps and edge code 16
   0.40 ps earlier than with ten periods (next worst 0.26 ps), against the 0.1 ps that we allow
   a code. The deck keeps ten periods.

The interpolator bench left the configuration
   The interpolator bench ran the same deck as the lane's phase table at every corner (243 to
   251 CPU s each in the clean-clone sign-off run of commit e64b84c). The lane now prints the
   figures of its own phase-table run (``interp_largest_step_ps``, ``interp_smallest_step_ps``,
   ``interp_spacing_error_ps``, ``interp_mixing_transition_ps`` and the rest), and the
   interpolator rows read the lane. ``make interpolator`` still runs the deck alone. At tt the
   lane's run printed the same figures as the interpolator bench's run of the same commit
   (largest step 2.363 ps, smallest 1.470 ps, spacing error 0.215 ps, mixing node 38.83 ps).

Edge path
---------

The edge clock buffer ran 1.7 ps ahead of the data clock buffer
   The edge path loads cke with one slicer, the edge latch's foot and one retimer, about 35
   gate fins against about 105 on ck, so at tt cke reached its slicer 29.59 ps after ck for
   inputs 31.25 ps apart (timing bench, schematic). That error would have counted against the
   interpolators' 4 ps spacing allowance. A clock buffer driving gate caps moved by about
   0.031 ps a fin at tt, so the edge latch now carries 26 nmos and 26 pmos fins of gate load on
   its clock pin, and the bench sees cke 31.05 to 31.16 ps after ck at every corner.

A second supply node stopped the arrivals run
   We first fed the edge path from its own 0 V source off vdd, to read its current in the
   timing bench's arrivals run. That run then stopped at 0.71 ns with a time step too small (at
   nodes ck, ipe_p or the even retimer's stored node), both with a second supply source and
   with the 0 V source, and with or without the clock load above. With one supply node it runs
   through. The edge path's current now comes from two short runs of the same stimulus, with
   and without the edge path (``--edge-current``).

Every edge vote at the lane's code read the later bit
   The model sampled each bit at its clock's mid-rail crossing, but a StrongARM takes its
   input somewhat later. A ramp of 6.7 mV/ps through the slicer's threshold, stepped against
   its clock, flips the edge slicer's decision 6.48 ps after cke's mid-rail crossing at tt and
   9.13 ps at ss 105 C, and a data slicer's 6.08 and 9.08 ps after ck's (lane block runs,
   schematic). The loop trained on the model therefore put cke on the crossings, and every
   edge sample on transistors came too late. Each slicer's aperture now comes from a block run
   at the corner, with the clock buffer and its real load, and the model adds it to its
   sampling instants. The loop's mean code moved from 53.39 to 49.55 at tt and from 8.30 to
   3.69 at ss, and 13 of 31 edge votes read late at tt (0.42) and 19 of 38 at ss (0.50).
   With doubled wire at ss, where no vote row runs, 11 of 37 read late (0.297).

   The ramp passes the slicer's own threshold at its code, not 0 V, because the slicer decides
   on its input less that threshold. Each aperture is the mean of a rising and a falling
   ramp's flip, which cancels a threshold error, and their spread stays within 0.51 ps.

The aperture runs first cost 143 CPU s at tt
   The first search stepped both slicers from -20 to +40 ps in 5 runs of up to 12 periods, with
   a 1 ps step ceiling and a 0.25 ps bracket. A 2 ps ceiling moved the apertures by 0.006 and
   0.07 ps, and a first window of -2 to 16 ps with four trials a direction, then trials aimed
   at a 0.5 ps bracket, need 3 or 4 runs. The search now takes 48 to 68 CPU s in the lane at
   tt and ss. The clock divider, which sits on ck in reset, and the two DACs are 290 of the
   deck's 500 devices, and the DACs' share goes once they shed their decode.
