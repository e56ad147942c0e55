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

Lane bench
----------

XSPICE stand-ins did nothing at first
   The stand-ins' digital outputs never left zero. The XSPICE bridges and gates default to
   1 ns delays, longer than a UI. Every stand-in model now sets its delays in picoseconds.

The supply current was read as part of a data bit
   ``wrdata ... v(d7) -i(vdd)`` is parsed as one expression, so the file had one column too
   few and the reader refused it. The current is now a vector of its own (``let idd``).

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
