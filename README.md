# Moori

Moori is a 16 Gb/s NRZ receiver slice for the ports of a low-latency switch and retimer chip,
designed on the ASAP7 predictive FinFET models at 0.7 V. It takes a differential signal at the
pads, equalises it with a 50 ohm termination, a two-stage source-degenerated CTLE and a
loop-unrolled first DFE tap, samples it with half-rate 8 GHz clocks in four StrongARM slicers
whose 7-bit current DACs set the +h1 and -h1 thresholds, picks the right decision in
speculative select latches, and demultiplexes it in transistor latches to 8 bits at 2 GHz.
SystemVerilog logic will widen the word to 32 bits at 500 MHz, calibrate the slicer offsets
and centre the h1 thresholds. It is a pre-layout design: every block is a hand-written SPICE
subcircuit simulated in ngspice with junction areas and estimated wire loads.

## Block diagram

```
 TX (bench)   channel (bench)       rx_slice (transistors)
 0.5 Vppd     25 cm stripline  pad  +------+   +-------+   +-------+   even phase (ck)
 50 ohm       + package       150f | rx_  |-->| ctle_ |-->| ctle_ |-+-> slicer +h1 --+
 20 ps edge   RLGC ladder  ======== | term |   | stage1|   | stage2| +-> slicer -h1 --+-> select_latch --> demux 1:4 --+
 150 fF pad   14 dB at 8 GHz        +------+   +-------+   +-------+ |                    ^   |                        +--> d[7:0], ck2
                                       ^ cal_short                   |   odd phase (ckb)  |   v                        |    (2 GHz)
                                                                     +-> slicer +h1 --+-> select_latch --> demux 1:4 --+
                                                                     +-> slicer -h1 --+
 8 GHz ckp/ckn (bench) --> clock_buffer --> ck, ckb --> slicers, select latches, clock_divider (ck4 4 GHz, ck2 2 GHz)
 iref 20 uA (bench)    --> bias_gen --> CTLE tails, DAC unit current      offset_dac (7 b) x4 <-- code = trim + h1
```

| block | file | function |
|---|---|---|
| rx_term | `circuits/rx_term.sp` | 150 fF pad and 50 ohm per pin to a decoupled centre tap, transmission-gate calibration short |
| ctle_stage1 | `circuits/ctle_stage1.sp` | source-degenerated slvt pair, 2 GHz zero, resistive load, split tail |
| ctle_stage2 | `circuits/ctle_stage2.sp` | gain stage with a high-frequency zero and a 300 to 500 MHz shelf for the channel's long tail |
| bias_gen | `circuits/bias_gen.sp` | mirrors 20 uA into the CTLE tails and the DAC's 2 uA reference |
| clock_buffer | `circuits/clock_buffer.sp` | two inverters a side with a cross-coupled pair, rail-to-rail ck/ckb |
| slicer | `circuits/slicer.sp` | StrongARM with return-to-zero outputs, DAC on its integration nodes |
| offset_dac | `circuits/offset_dac.sp` | 7-bit two's complement sink DAC, sign-magnitude inside |
| select_latch | `circuits/select_latch.sp` | speculative select of the +h1 or -h1 decision by the other phase's bit |
| clock_divider | `circuits/clock_divider.sp` | divides ck by 2 and 4, synchronous reset |
| demux_1to2 | `circuits/demux_1to2.sp` | latch pair and retiming latch, six of them form the 1:4 trees |
| rx_slice | `circuits/rx_slice.sp` | wires the leaves and loads every net between them |

## Results

Every figure below comes from ngspice on the schematic (no layout is drawn on ASAP7), with
junction areas on every device and 0.15 fF of wire on every net, from the lane bench in
`signoff run signoff/moori.toml` at the corner named. The DAC codes in the lane come from a
plain stand-in until the logic and the model land: the trims are 0 with no mismatch drawn, and
the h1 code is h1 from the lane's own pulse response divided by the DAC step that the lane
measures at its corner. A short run proves no low error rate, and ngspice's devices are silent
in transient, so the PRBS figures are counts of bits.

| figure | tt | ss 0 C | ss 105 C | ff 0 C | limit |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared | 0 / 160 | 0 / 160 | 0 / 160 | 0 / 160 | 0 / at least 127 |
| conditional eye height at the slicer input (mVppd) | 245.8 | 311.4 | 253.6 | 185.2 | at least 40 at ss |
| eye width there (UI) | 0.95 | 0.91 | 0.92 | 0.97 | at least 0.35 at ss |
| latency, pad to the ck2 edge (UI) | 10.5 | 14.6 | 14.7 | 10.5 | at most 16 at ss |
| energy, clock buffer included (pJ/bit) | 0.091 | 0.077 | 0.083 | 0.105 | at most 0.6 at tt |
| cursor h0 / h1 at the slicer input (mV) | 130.4 / 10.4 | 174.2 / 7.3 | 142.1 / 13.0 | 98.8 / 12.8 | |
| clock insertion delay, bench pin to slicer clock (ps) | 14.6 | 16.8 | 17.8 | 12.6 | |
| DAC step (mV per code) and h1 code | 2.15, 5 | 2.35, 3 | 3.23, 4 | 1.73, 7 | at most 3 mV per code |

The PRBS rows at the corners are met with the stand-in codes, not yet with codes that the
logic trained on the model. The DAC step is over its 3 mV limit at ss 105 C, and its reach is
short at ff 0 C (see the datasheet). With every wire load doubled at ss 105 C (a stretch run)
the eye holds at 253 mVppd but 13 of 160 bits are wrong, all on the even phase. The lane costs
420 to 490 CPU s a corner against a goal of 300. The slicer, offset and model benches, the
model, the logic and its flow are not built yet. `signoff/pending` lists each open item, and
CI prints it.

![eye at tt](doc/lane_eye_tt.png)

## Tools and use

The project needs ngspice 45 with OSDI, the ASAP7 models under `$PDK_ROOT/asap7`, Python 3
with numpy, scipy, matplotlib and pytest (installed into `build/venv` by make), and
`signoff`, the project's sign-off command. Only a `signoff run` that ends SIGNOFF PASS is
signed off. Until then the verdict is SIGNOFF OPEN, with every open item in `signoff/pending`.

```
make lane        # the lane at tt; writes its eye plot to doc/lane_eye_tt.png
make check       # pytest, then signoff run signoff/moori.toml
```

`make tables` sweeps the device tables into `build/tables`, `make sizes` prints the first-cut
sizes from them, and `make channel` writes the channel netlist and its loss plot. The two
committed plots are generated: `doc/lane_eye_tt.png` by `make lane` and `doc/channel_loss.png`
by `python -m moori.channel --out build/channel --plot doc/channel_loss.png`. CI runs
`bash .ci/run`, which installs what it uses and calls `make check`.

The behavioural stand-ins in `benches/standins` served the lane's bring-up only (see
`doc/design_notes.rst`) and are not part of the receiver.
