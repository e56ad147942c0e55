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

Two commands get a newcomer going. `make lane` runs the trained lane at tt: block runs, the
model, `rx_logic` trained on it in Icarus, then PRBS7 through the transistor lane, with its
figures printed and its eye plot written to `doc/lane_eye_tt.png`. `make check` (or `bash
.ci/run`, which installs the tools first) runs the tests, the lint and the whole sign-off run,
`signoff run signoff/moori.toml`.

## Block diagram

```
 TX (bench)   channel (bench)       rx_slice (transistors)
 0.5 Vppd     25 cm stripline  pad  +------+   +-------+   +-------+   even phase (ck)
 50 ohm       + package       150f | rx_  |-->| ctle_ |-->| ctle_ |-+-> slicer +h1 --+
 20 ps edge   RLGC ladder  ======== | term |   | stage1|   | stage2| +-> slicer -h1 --+-> select_latch -> retimer -> demux 1:4 --+
 150 fF pad   14 dB at 8 GHz        +------+   +-------+   +-------+ |                    ^   |                                   +--> d[7:0], ck2_logic
                                       ^ cal_short (pads cut off,    |   odd phase (ckb)  |   v                                   |    (2 GHz)
                                         CTLE input to the tap)      |                    |   |                                   |
                                                                     +-> slicer +h1 --+-> select_latch -> retimer -> demux 1:4 --+
                                                                     +-> slicer -h1 --+
 cki, ckq (bench, 8 GHz in quadrature) --+--> phase_interpolator (data code)      --> clock_buffer --> ck, ckb
                                         +--> phase_interpolator (data code + 16) --> clock_buffer --> cke, ckeb
 ck, ckb --> slicers, select latches, retimers, clock_divider (ck4e, ck4o, ck2, ck2_logic)
 sp/sn --> edge slicer on cke (trim DAC) --> edge_latch --> retimer --> demux 1:4 beside the odd tree --> e[3:0] (2 GHz)
 iref 20 uA (bench)    --> bias_gen --> CTLE tails, DAC unit current (slicer tail replica)    offset_dac x5 <-- unit enables of trim + h1

 d[7:0], e[3:0], ck2_logic --> rx_logic: gearbox to 32 b at 500 MHz, polarity, PRBS7/PRBS31 checkers, offset calibration,
                               wait for transitions, clock recovery (phase detector, loop filter, interpolator lines),
                               h1 search, sequencer, registers --> five DAC codes, two interpolators' lines, cal_short, status
```

| block | file | function |
|---|---|---|
| rx_term | `circuits/rx_term.sp` | 150 fF pad and 50 ohm per pin to a decoupled centre tap, series transmission gates to the CTLE that open for calibration while the CTLE inputs are tied to the tap |
| ctle_stage1 | `circuits/ctle_stage1.sp` | source-degenerated slvt pair, 2 GHz zero, resistive load, split tail |
| ctle_stage2 | `circuits/ctle_stage2.sp` | gain stage with a high-frequency zero and a 300 to 500 MHz shelf for the channel's long tail |
| bias_gen | `circuits/bias_gen.sp` | mirrors 20 uA into the CTLE tails, and makes the DAC unit current from a replica of the slicer's clocked tail |
| phase_interpolator | `circuits/phase_interpolator.sp` | quadrant select of the bench's I and Q clocks, then 16 resistor units mixing the two selected phases on a node slowed past the phase spacing, restored rail to rail; 64 codes of 1.95 ps, its select and thermometer lines and their complements decoded by `rx_logic` |
| clock_buffer | `circuits/clock_buffer.sp` | two inverters a side with a cross-coupled pair, rail-to-rail ck/ckb (and cke/ckeb for the edge slicer) |
| slicer | `circuits/slicer.sp` | StrongARM with return-to-zero outputs, DAC on its integration nodes |
| offset_dac | `circuits/offset_dac.sp` | sink DAC of 32 devices, binary-weighted unit enables for its dacp and dacn sides from `rx_logic`, which turns each 7-bit code into sign and magnitude |
| select_latch | `circuits/select_latch.sp` | speculative select of the +h1 or -h1 decision by the other phase's bit |
| edge_latch | `circuits/edge_latch.sp` | holds the edge slicer's return-to-zero decision for its retimer, with a gate load that matches cke's delay to ck's |
| retimer | `circuits/retimer.sp` | latch that retimes a select latch's stream on its phase's next rising edge |
| clock_divider | `circuits/clock_divider.sp` | divides ck by 2 and 4 into ck4e, ck4o and ck2 with no delay line, synchronous reset, and makes ck2_logic for rx_logic, ck2 inverted one 8 GHz period late so that the logic captures a word 2 UI after the demux launches it |
| demux_1to2 | `circuits/demux_1to2.sp` | latch pair and retiming latch without keepers, nine of them form the data and edge 1:4 trees |
| rx_slice | `circuits/rx_slice.sp` | wires the leaves and loads every net between them |
| rx_logic | `rtl/rx_logic.sv` and the files beside it | gearbox, polarity, PRBS checkers, calibration, wait for transitions, clock recovery (`rtl/rx_cdr.sv`), h1 search, sequencer, registers, and the decode of every DAC and interpolator line |

## Results

Each figure below is the worst over its row's corners in the clean-clone sign-off run of
commit 4d10a17 (`bash .ci/run` with an empty HOME), which ended SIGNOFF OPEN with one row of
our own unmet and listed in `signoff/pending`. The schematic figures come from ngspice on the
ASAP7 models, with junction areas on every device and 0.15 fF of wire on every net. Each
corner's lane first runs its own block runs (the pulse response, the interpolators' phase
table, each slicer's offset and DAC step with the seed-1 mismatch draw, and the apertures of
the edge slicer and a data slicer), feeds them to the model and trains `rx_logic` on the model
in Icarus, with the transmitter sending through calibration. The transistor lane then runs
with the codes and lines that the logic found and the same draw, reads each bit at its own
phase's effective sampling instant, and bisects each slicer's threshold on transistors at its
trained code. A short run proves no low error rate, and ngspice's devices are silent in
transient, so the PRBS figures are counts of bits. The datasheet, `doc/datasheet.rst`, gives
every row with its run and source, the lane at each corner, and the block figures behind them.

| row | limit | worst figure (corner) | source |
|---|---|---|---|
| conditional eye height at the slicer input, worse phase | at least 40 mVppd | 252.3 mVppd (ss) | schematic |
| eye width there, at the trained thresholds, worse phase | at least 0.35 UI | 0.8957 UI (ss_cold) | schematic |
| slicer resolve time for a 20 mV input | at most 45 ps | 38.31 ps (ss) | schematic |
| slicer offset after trim, 32 draws of 15 mV sigma a device, transmitter sending | at most 10 mV | 3.137 mV (ss) | schematic |
| slicer offset before trim, same draws | printed | 73.58 mV (ss and ss_cold) | schematic |
| latency, pad to the ck2_logic edge at which rx_logic captures the byte | at most 16 UI | 13.90 UI (ss) | schematic |
| the same latency, our own row for clock recovery's room | at most 15 UI at every corner | 13.90 UI (ss) | schematic |
| energy of rx_slice, clock buffers and interpolators included (rx_logic not included) | at most 0.6 pJ/bit at tt | 0.1327 pJ/bit (tt) | schematic |
| model eye height against the lane's | at most 20 % apart | 3.989 % (ss_cold) | model against schematic |
| slicer threshold at the trained code, transistors against the model | at most 3 mV at every corner | 1.90 mV (ss_cold) | schematic against model |
| error-rate estimate, log10, 1 mV rms noise and 1 ps rms jitter | stretch: at most -15 | -491.9 (ss) | model |
| eye height with every wire load doubled | stretch: at least 30 mVppd | 251.9 mVppd (ss, wire_ff 0.3) | schematic |
| PRBS7 errors / bits compared | 0 / at least 127 | 0 / 144 (every corner), 0 / 136 with doubled wire | schematic |
| slicers that failed training | 0 | 0 (every corner) | RTL trained on the model |
| logic bench: failed cases / cases run, unknown output bits after reset | 0 / at least 5, 0 | 0 / 49, 0 (one listed miss) | RTL in Icarus on the model |
| DAC step, codes -32 to +31 | at most 3 mV | 2.371 mV (tt) | schematic |
| DAC reach, smaller of codes +63 and -64 | at least 150 mV | 161.6 mV (ss) | schematic |
| differential left at the slicer inputs, cal_short high, transmitter at static 0 or sending PRBS7 | at most 1 mV | 0.0122 mV (ss) | schematic |
| draws where the logic's trim is more than a code from the transistors' | 0 | 0 (ss and ss_cold) | schematic against RTL on the model |
| loop slack of the unrolled tap | at least 5 ps | 23.34 ps (ss) | schematic |
| smallest setup or hold margin, select latches and edge latch to the logic's capture edge | at least 5 ps | 30.82 ps (ff) | schematic |
| edge bits captured away from their slot between d[2k] and d[2k+1] | 0 | 0 (ss, ss_cold, ff) | schematic |
| interpolator steps over 64 codes, smallest and largest, from the lane's phase table | at least 0, at most 3.9 ps | 1.329 ps (ff), 2.422 ps (ss_cold) | schematic |
| data-to-edge spacing error against 31.25 ps | at most 4 ps | 0.306 ps (ss_cold) | schematic |
| mean crossing time at the edge slicer after the edge clock, lane at the loop's mean code | within 5.95 ps | 9.54 ps (ss), unmet at tt, ss and ss_cold, met at ff (4.04 ps) | schematic |
| share of edge votes that read the later bit, lane with cke over the loop's limit cycle | 0.3 to 0.7 at every corner | 0.46 (ss and ss_cold), 0.50 (tt), 0.54 (ff) | schematic |
| start-phase cases that do not lock, train and hold (the loop's fault bench) | 0 | 0 | RTL in Icarus on the model |
| coarse-step cases that do not train (the stuck-code fault's bench) | 0 | 0 | RTL in Icarus on the model |
| slicers that failed training on the model at tt (the DAC fault's short bench) | 0 | 0 (tt) | RTL trained on the model |
| worst setup / hold slack of the routed logic, 5 % derate, slow corner | at least 0 ns | 43.4 / 42.5 ps | routed logic |
| worst setup / hold slack of the routed logic, 5 % derate, fast corner | at least 0 ns | 66.6 / 11.3 ps | routed logic |
| detailed router violations, derate applied | 0, at least 5 % | 0, 5 % | routed logic |

The logic bench runs 49 cases in Icarus against the model, each with the transmitter sending
through calibration and a leak past the isolation (1e-2, far above the front end's 1.1e-4).
One of them is a listed miss that stands in `signoff/pending` (h1 larger than the cursor), and
the reset test leaves no output bit unknown. One case sweeps every DAC code and every phase
code through `rx_logic`'s decode and checks each line against the project's decode
(`moori/decode.py`), which drives the same lines in every bench. The decoded DAC (32 devices)
switches its fine units in their sources and its coarse units in their drains, so no coarse
node floats between decisions, and the logic's trim on the model lands within a code of the
transistors' in every one of the offset bench's 32 draws at ss and ss_cold.

Calibration needs nothing from the far end. While `cal_short` is high, `rx_term` cuts the pads
off the CTLE with series transmission gates and ties both CTLE inputs to the termination's
centre tap, so the line keeps its 50 ohm termination. With the transmitter at static logic 0 or
sending PRBS7 straight into the pads, at most 0.0122 mV reaches the slicers (ss 105 C). The
switches cost the lane's eye 0.1 to 0.6 % over the corners. After calibration the sequencer
waits for 16 words with transitions before its h1 search and flags `wait_timeout` after 2,560
words without them, and a polarity bit inverts the received data for a P/N swap on the board.

The receiver places its own sampling clocks. The bench supplies 8 GHz clocks in quadrature at
one fixed phase, two phase interpolators on transistors make the data and edge clocks in 64
steps of 1.95 ps (largest step 2.30 to 2.42 ps, spacing error at most 0.35 ps over the corners),
an edge slicer samples each even-to-odd transition, and `rx_logic` runs an
Alexander phase detector and a loop filter with a frequency term. After training the phase
detector takes its data from the received words, so PRBS31, a restarted pattern or a polarity
change from the far end leave the loop locked, and lock is declared only once the frequency
term has settled (+194.5 and -202.2 ppm at the lock word with a transmitter 200 ppm fast or
slow). On the model the loop locks from eight start phases, brings the link up with the jitter
mask present from reset at every mask frequency on the tt, ss and ff case files, and passes
the mask with 1.49 UIpp tolerated at 4 MHz and 0.52 to 0.74 UIpp above 10 MHz. The logic
bench's analog side holds each sample for the chip's path to the capture edge and applies each
code after the lines' bound and the interpolator's settling, and measures 3.93 words from a
sample to the code that it moves. Each slicer decides 4.8 to 10.0 ps after its clock crosses
mid-rail, and the model adds these apertures, measured on transistors at each corner, to its
sampling instants. The lane holds ck at the loop's rounded mean code, plays the codes of the
loop's limit cycle on the edge interpolator for the share of words that the loop spent at
each, and carries 144 bits without error at every corner. Its phase table is moved to the
first lock code read held (the sweep reads a code right after a step, 0.5 to 1.3 ps late),
and the loop trains with the chip's path and line delays. Its edge votes then balance at
every corner (0.40 to 0.54 late, `edge_votes`), with the crossings within 0.73 ps of the
effective edge instant. The `crossing_offset` row, which still times the crossings against
cke's mid-rail crossing, reads about one edge aperture and is met at ff alone, so it stands
open in `signoff/pending`. The slice's part of clock recovery (interpolators and edge path)
takes the energy at tt from 0.097 pJ/bit, in the clean-clone sign-off run of commit ea652f3
before clock recovery, to 0.133 pJ/bit.
These figures come from the clean-clone sign-off run of commit 4d10a17 (the lane,
schematic; the logic bench, RTL in Icarus on the model), with the lock figures and the loop
delay from the logic bench on commit dbb424b.

Nothing analog is drawn, so every net carries an estimated 0.15 fF of wire. `make wire-study`
runs every bench again with it doubled and writes [doc/wire_load_study.rst](doc/wire_load_study.rst)
(last run before this round's changes). `make tolerances` runs the lane at ss 105 C and ff 0 C
with the transmitter's common mode 50 mV either side, 20 mVpp of 500 MHz ripple on the supply
and a 45 or 55 % clock duty cycle, and prints the latency too: lanes at ss 105 C with a 45 and
55 % duty cycle gave 13.89 and 14.08 UI to the capture edge with no error. `make margin-scan`
draws the model's bathtubs with the lane's errors at shifted phases (below).

The routed logic's figures come from the flow bench in the same sign-off run, which takes
`rx_logic` through the stock OpenROAD flow for ASAP7, times the placed design with its clock
tree at the slow and fast corners, routes it only when no slack is negative, and times the
routed layout one corner at a time. It holds 10,807 standard cells in 1342 um² (40 % of its
core), the decode of every DAC and interpolator line included, and draws an estimated 6.22 mW
at the typical corner. Before routing, its timing gate saw 46.2 / 27.9 ps (setup / hold) at
the slow corner and 69.7 / 10.6 ps at the fast one. The datasheet's Logic layout section gives its constraints. Beyond the specification, the model's eye at
ss 105 C falls to 40 mVppd at a channel loss of 28.1 dB at 8 GHz, and one transistor lane at
28 dB confirms it with no error in 160 bits (`make channel-reach`, before this round).
`signoff/pending` lists each open item, among them the offset bench's CPU against its share,
and CI prints it. The whole clean-clone `.ci/run` of commit 4d10a17 took 8,438 CPU s (user and
system, `/usr/bin/time`) and 22.2 minutes on 8 cores, within the plan's 10,500 CPU s.

The eyes at the slicer input of the trained transistor lane (schematic) at tt, from `make lane`,
and at ss 105 C, from `make lane CORNER=ss`, both on commit dfc0587:

![eye at tt](doc/lane_eye_tt.png) ![eye at ss 105 C](doc/lane_eye_ss.png)

![margin scan](doc/margin_scan.png)

## Tools and use

The project needs ngspice 45 with OSDI, the ASAP7 models under `$PDK_ROOT/asap7`, Icarus
Verilog 13, Verilator, Yosys with its built-in `read_slang`, OpenROAD with the OpenROAD flow
scripts and their asap7 platform under `$FLOW_HOME`, KLayout's Python module for the layout
plot, Python 3 with numpy, scipy, matplotlib, pytest and cocotb (installed into `build/venv` by
make), and `signoff`, the project's sign-off command. Only a `signoff run` that ends SIGNOFF PASS is signed off. Until
then the verdict is SIGNOFF OPEN, with every open item in `signoff/pending`.

```
make lane        # the trained lane at CORNER (tt by default); writes doc/lane_eye_CORNER.png
make lint        # Verilator lint and a Yosys read of rx_logic through slang
make logic       # the logic bench in Icarus
make flow        # rx_logic through the stock OpenROAD flow, timed at slow, fast and typical
make layout-png  # the routed logic as doc/rx_logic_layout.png, from the flow's GDS (PYTHON_EXE)
make training-trace  # one bring-up on the model at tt; writes doc/training_trace.png
make channel-reach   # the channel loss at which the eye at ss falls to 40 mVppd
make check       # pytest and the lint beside signoff run signoff/moori.toml
make tolerances  # lane runs off nominal at ss and ff, into build/study/tolerances.json
make wire-study  # every bench at both wire loads; writes doc/wire_load_study.rst
make margin-scan # model bathtubs and shifted-phase lanes; writes doc/margin_scan.png
make interpolator  # both interpolators through all 64 codes at CORNER, the lane's phase-table run alone
make bulk-delay   # pulse responses with and without the channel's bulk delay at every corner
make crossed     # block benches and the model at the crossed corners
```

`make tables` sweeps the device tables into `build/tables`, `make sizes` prints the first-cut
sizes from them, and `make channel` writes the channel netlist and its loss plot. The
committed plots are generated: `doc/lane_eye_tt.png` by `make lane`, `doc/lane_eye_ss.png` by
`make lane CORNER=ss` and `doc/channel_loss.png` by
`python -m moori.channel --out build/channel --plot doc/channel_loss.png`. The datasheet's
results table, `doc/results_table.rst`, is written by `benches/datasheet_table.py` (`make
datasheet-table RUN="..."`) from a sign-off run's `report.json` and the rows of
`signoff/moori.toml`. `doc/rx_logic_layout.png` is drawn by `make layout-png` after `make flow`,
`doc/training_trace.png` by `make training-trace`, and `doc/channel_reach.png` and
`doc/channel_reach.rst` by `make channel-reach`. The logic bench's
case files in `tests/cases/logic` are generated by `tests/cases/logic/generate.py`.
`doc/wire_load_study.rst` is generated by `make wire-study` (`benches/study.py`, after
`make tolerances`), and `doc/margin_scan.png` by `make margin-scan` (`benches/margin_scan.py`).
These sweeps take about an hour each on 8 cores and run outside CI. CI runs
`bash .ci/run`, which installs what it uses and calls `make check`.

The behavioural stand-ins in `benches/standins` served the first lane's bring-up only (see
`doc/design_notes.rst`) and are not part of the receiver. The divider's stand-in was removed
when the divider's ports changed, and the retimer has none.
