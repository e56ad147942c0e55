# Moori

Moori is a 16 Gb/s NRZ receiver slice for the ports of a low-latency switch and retimer chip,
designed on the ASAP7 predictive FinFET models at 0.7 V. It takes a differential signal at the
pads, equalises it with a 50 ohm termination, a two-stage source-degenerated CTLE and a
loop-unrolled first DFE tap, samples it with half-rate 8 GHz clocks in four StrongARM slicers
whose 7-bit current DACs set the +h1 and -h1 thresholds, picks the right decision in
speculative select latches, retimes both streams on the 8 GHz clocks and demultiplexes them in
transistor latches to 8 bits at 2 GHz. The logic, `rx_logic` in SystemVerilog, widens the word
to 32 bits at 500 MHz, calibrates the slicer offsets and centres the h1 thresholds. It is a
pre-layout design: every analog block is a hand-written SPICE subcircuit simulated in ngspice
with junction areas and estimated wire loads.

## Block diagram

```
 TX (bench)   channel (bench)       rx_slice (transistors)
 0.5 Vppd     25 cm stripline  pad  +------+   +-------+   +-------+   even phase (ck)
 50 ohm       + package       150f | rx_  |-->| ctle_ |-->| ctle_ |-+-> slicer +h1 --+
 20 ps edge   RLGC ladder  ======== | term |   | stage1|   | stage2| +-> slicer -h1 --+-> select_latch -> retimer -> demux 1:4 --+
 150 fF pad   14 dB at 8 GHz        +------+   +-------+   +-------+ |                    ^   |                                   +--> d[7:0], ck2
                                       ^ cal_short                   |   odd phase (ckb)  |   v                                   |    (2 GHz)
                                                                     +-> slicer +h1 --+-> select_latch -> retimer -> demux 1:4 --+
                                                                     +-> slicer -h1 --+
 8 GHz ckp/ckn (bench) --> clock_buffer --> ck, ckb --> slicers, select latches, retimers, clock_divider (ck4e, ck4o, ck2)
 iref 20 uA (bench)    --> bias_gen --> CTLE tails, DAC unit current (slicer tail replica)    offset_dac (7 b) x4 <-- code = trim + h1

 d[7:0], ck2 --> rx_logic: gearbox to 32 b at 500 MHz, PRBS7/PRBS31 checkers, offset calibration, h1 search,
                 sequencer, registers --> four DAC codes, cal_short
```

| block | file | function |
|---|---|---|
| rx_term | `circuits/rx_term.sp` | 150 fF pad and 50 ohm per pin to a decoupled centre tap, transmission-gate calibration short |
| ctle_stage1 | `circuits/ctle_stage1.sp` | source-degenerated slvt pair, 2 GHz zero, resistive load, split tail |
| ctle_stage2 | `circuits/ctle_stage2.sp` | gain stage with a high-frequency zero and a 300 to 500 MHz shelf for the channel's long tail |
| bias_gen | `circuits/bias_gen.sp` | mirrors 20 uA into the CTLE tails, and makes the DAC unit current from a replica of the slicer's clocked tail |
| clock_buffer | `circuits/clock_buffer.sp` | two inverters a side with a cross-coupled pair, rail-to-rail ck/ckb |
| slicer | `circuits/slicer.sp` | StrongARM with return-to-zero outputs, DAC on its integration nodes |
| offset_dac | `circuits/offset_dac.sp` | 7-bit two's complement sink DAC, sign-magnitude inside |
| select_latch | `circuits/select_latch.sp` | speculative select of the +h1 or -h1 decision by the other phase's bit |
| retimer | `circuits/retimer.sp` | latch that retimes a select latch's stream on its phase's next rising edge |
| clock_divider | `circuits/clock_divider.sp` | divides ck by 2 and 4 into ck4e, ck4o and ck2 with no delay line, synchronous reset |
| demux_1to2 | `circuits/demux_1to2.sp` | latch pair and retiming latch, six of them form the 1:4 trees |
| rx_slice | `circuits/rx_slice.sp` | wires the leaves and loads every net between them |
| rx_logic | `rtl/rx_logic.sv` and the files beside it | gearbox, PRBS checkers, calibration, h1 search, sequencer, registers |

## Results

The lane figures come from the schematic: ngspice on the ASAP7 models, with junction areas on
every device and 0.15 fF of wire on every net. Each corner's lane first runs its own block runs
(the pulse response, the clock insertion delay, and each slicer's offset and DAC step with the
seed-1 mismatch draw), feeds them to the model, and trains `rx_logic` on the model in Icarus.
The transistor lane then runs with the codes that the logic found and the same mismatch draw.
The eye is read on the lane's slicer input, and the eye width holds each slicer's threshold
where its trained code puts it by the block runs' offset and step. The tables are from the wire-load study's runs at the nominal 0.15 fF of wire (`make
wire-study`, which runs the same benches at the same corners as `signoff run
signoff/moori.toml`, and the lane carries the model bench's block runs and training). CI's
sign-off run leaves its own report in `build/signoff/moori/spec/table.md`. A short run proves no low error
rate, and ngspice's devices are silent in transient, so the PRBS figures are counts of bits.

| figure | source | tt | ss 0 C | ss 105 C | ff 0 C | limit |
|---|---|---|---|---|---|---|
| PRBS7 errors / bits compared | schematic | 0 / 160 | 0 / 160 | 0 / 160 | 0 / 160 | 0 / at least 127 |
| conditional eye height at the slicer input (mVppd) | schematic | 245.4 | 310.5 | 253.2 | 184.8 | at least 40 at ss |
| eye width there, at the trained thresholds (UI) | schematic, thresholds from the block runs | 0.95 | 0.90 | 0.92 | 0.96 | at least 0.35 at ss |
| latency, pad to the ck2 edge (UI) | schematic | 11.8 | 11.9 | 12.0 | 11.7 | at most 16 at ss |
| energy, clock buffer included (pJ/bit) | schematic | 0.096 | 0.081 | 0.085 | 0.113 | at most 0.6 at tt |
| model eye height (mVppd) and its error against the lane | model | 243.1, 0.9 % | 299.1, 3.6 % | 247.7, 2.2 % | 183.4, 0.8 % | within 20 % at ss |
| error-rate estimate, log10 (1 mV rms, 1 ps rms) | model | -569 | -412 | -409 | -600 | stretch: below -15 at ss |
| slicers that failed training | model and logic | 0 | 0 | 0 | 0 | 0 |
| trained codes pe / me / po / mo | logic | 1 / 6 / 7 / -9 | 1 / 7 / 6 / -8 | 2 / 4 / 8 / -11 | 2 / 4 / 8 / -11 |  |
| ck2 rising to d, min / max (ps) | schematic | 16.4 / 21.2 | 21.3 / 28.1 | 22.8 / 31.5 | 12.5 / 15.4 |  |

The block benches give the rest (the same study, or `signoff sim signoff/moori.toml BENCH
--corner C` alone, schematic). The offset bench runs in sign-off at ss 0 and 105 C only.

| figure | bench | tt | ss 0 C | ss 105 C | ff 0 C | limit |
|---|---|---|---|---|---|---|
| slicer resolve time, 20 mV beyond the threshold, codes 0, -64, +63 (ps) | slicer | 26.1 | 32.8 | 36.0 | 20.3 | at most 45 at ss |
| DAC step, codes -32 to +31 (mV per code) | slicer | 2.67 | 2.58 | 2.62 | 2.73 | at most 3.0 |
| DAC reach, smaller of codes +63 and -64 (mV) | slicer | 198 | 198 | 193 | 199 | at least 150 |
| smallest setup or hold margin, select latch to ck2 (ps) | timing | 40.1 | 32.3 | 26.9 | 37.3 | at least 5 |
| loop slack of the unrolled tap (ps) | timing | 33.9 | 27.6 | 24.1 | 39.7 | at least 5 |
| differential left at the slicer inputs, cal_short high, idle (mV) | frontend | below 1e-7 | below 1e-7 | below 1e-7 | below 1e-7 | at most 1 |
| worst offset after trim, 32 draws (mV) | offset | 4.13 | 4.10 | 4.16 | 6.56 | at most 10 at ss |
| worst offset before trim, same draws (mV) | offset | 74.0 | 74.0 | 73.2 | 74.0 | printed |

The offset bench (`signoff sim signoff/moori.toml offset --corner ss`, schematic) trims 32
seeded mismatch draws with the calibration's own steps on transistors. The worst residual is
4.16 mV at ss 105 C and 4.10 mV at ss 0 C against 10 mV, from 74.0 mV before trim, and
the logic's calibration on the model lands within one code of the transistors in every draw
at both slow corners. At ff one draw misses by more, an open item in `signoff/pending`.
The timing bench also gives the unrolled tap's loop slack, 24.1 ps or more at every corner
against the 5 ps row.

The logic bench (`signoff sim signoff/moori.toml logic`) runs 13 cases in Icarus against the
model. Twelve pass, and one is a listed miss that stands in `signoff/pending` (h1 larger than
the cursor). The reset test leaves no output bit unknown.

Nothing analog is drawn, so every net carries an estimated 0.15 fF of wire. `make wire-study`
runs every bench again with it doubled and writes [doc/wire_load_study.rst](doc/wire_load_study.rst).
With doubled wire the lane makes no error at any corner, and the smallest eye is 184.8 mVppd.
`make tolerances` runs the lane at ss 105 C and ff 0 C with the transmitter's common mode
50 mV either side, 20 mVpp of 500 MHz ripple on the supply and a 45 or 55 % clock duty cycle,
with no error in any run. `make margin-scan` draws the model's bathtubs with the lane's errors
at shifted phases (below). The datasheet, `doc/datasheet.rst`, names the run behind each
figure.

Not built yet: the logic's OpenROAD flow and its layout fault. The lane bench costs about
350 CPU s a corner against a goal of 300. `signoff/pending` lists each open item, and CI prints
it.

![eye at tt](doc/lane_eye_tt.png)

![margin scan](doc/margin_scan.png)

## Tools and use

The project needs ngspice 45 with OSDI, the ASAP7 models under `$PDK_ROOT/asap7`, Icarus
Verilog 13, Verilator, Yosys with its built-in `read_slang`, Python 3 with numpy, scipy,
matplotlib, pytest and cocotb (installed into `build/venv` by make), and `signoff`, the
project's sign-off command. Only a `signoff run` that ends SIGNOFF PASS is signed off. Until
then the verdict is SIGNOFF OPEN, with every open item in `signoff/pending`.

```
make lane        # the trained lane at tt; writes its eye plot to doc/lane_eye_tt.png
make lint        # Verilator lint and a Yosys read of rx_logic through slang
make logic       # the logic bench in Icarus
make check       # pytest, the lint, then signoff run signoff/moori.toml
make tolerances  # lane runs off nominal at ss and ff, into build/study/tolerances.json
make wire-study  # every bench at both wire loads; writes doc/wire_load_study.rst
make margin-scan # model bathtubs and shifted-phase lanes; writes doc/margin_scan.png
make crossed     # block benches and the model at the crossed corners
```

`make tables` sweeps the device tables into `build/tables`, `make sizes` prints the first-cut
sizes from them, and `make channel` writes the channel netlist and its loss plot. The two
committed plots are generated: `doc/lane_eye_tt.png` by `make lane` and `doc/channel_loss.png`
by `python -m moori.channel --out build/channel --plot doc/channel_loss.png`. The logic bench's
case files in `tests/cases/logic` are generated by `tests/cases/logic/generate.py`.
`doc/wire_load_study.rst` is generated by `make wire-study` (`benches/study.py`, after
`make tolerances`), and `doc/margin_scan.png` by `make margin-scan` (`benches/margin_scan.py`).
These sweeps take about an hour each on 8 cores and run outside CI. CI runs
`bash .ci/run`, which installs what it uses and calls `make check`.

The behavioural stand-ins in `benches/standins` served the first lane's bring-up only (see
`doc/design_notes.rst`) and are not part of the receiver. The divider's stand-in was removed
when the divider's ports changed, and the retimer has none.
