"""The model and lane benches: block runs, the model, training on it, and PRBS7 through the lane."""

import argparse
import dataclasses
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from moori import (aperture, dacstep, decode, interpolator, measure, mismatch, model, rtl_sim,
                   spice)
from moori.bench import Corner
from moori.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
UI = 62.5e-12
BIT_RATE = 1 / UI
LEAVES = ["rx_term", "ctle_stage1", "ctle_stage2", "bias_gen", "clock_buffer", "slicer",
          "offset_dac", "select_latch", "clock_divider", "demux_1to2", "retimer",
          "phase_interpolator", "edge_latch"]
# The receiver only idles while the first bit travels the channel's lossless bulk delay, so the
# lane and the pulse run take 24 UI of it out of the T line. That is a whole number of 8 GHz
# periods, so every phase against the bench's clocks stays as it was. The pulse responses with
# and without it agree within 0.3 mV at every tap at every corner (design notes, lane bench).
BULK_DELAY = 24 * UI
# The first words still carry the zero start 8 UI after data reaches the pads at tt and ss
# 105 C, so we wait 16. The 142 UI after that hold 17 or 18 whole words (136 or 144 bits) with
# the pad delay of about 2 UI, and never fewer than 16 while the pad delay stays under 8 UI.
# The bits compared are the same as with the bulk delay in, because the lane ends 24 UI earlier.
LANE_UI = 160
START_UI = 16
TX_SWING = 0.5            # open circuit, differential peak to peak
TX_EDGE = 20e-12
PAD_CAP = 150e-15
IREF = 20e-6
# ngspice turns a node named like a parameter into the parameter's value on a subcircuit call
# of more than 100 nodes, which left the whole slice unpowered on a net called vdd
SUPPLY_NET = "vsupply"
CLOCK_EDGE = 12e-12
RESET_RELEASE = 600e-12
LONGEST_PAD_DELAY = 32 * UI        # about 2 UI without the bulk delay, 26 UI with it
NOISE_MV = 1.0                     # the error-rate estimate's noise and jitter, rms
JITTER_PS = 1.0
SEED = 1
CTLE_INPUT_CM = 0.45               # the transmitter's common mode
WORD_ORDER = list(range(8))          # d0 holds a word's earliest bit
SLICERS = ("pe", "me", "po", "mo")   # +h1 even, -h1 even, +h1 odd, -h1 odd
EDGE = "ed"                          # the edge slicer, whose DAC holds a trim alone
DAC_SLICERS = SLICERS + (EDGE,)
APERTURE_SLICER = "pe"               # the data slicer whose aperture the model takes

# Clock recovery. The bench's quadrature clocks keep one arbitrary phase against the
# transmitter, the start of cki's rising ramp this long after bit 0 leaves, and the loop
# must find the sampling phase from there.
CLOCK_PHASE = 40e-12
QUADRATURE = UI / 2                  # ckq lags cki by a quarter of the 8 GHz period
CODES = 64
EDGE_OFFSET = 16                     # the edge interpolator runs half a UI later

# The DAC block runs take about a tenth of the bench, so one worker keeps the bench to one
# simulator process, and CI's two cores run two benches side by side.
DAC_WORKERS = 1

# Blocks kept in the pulse run. Nothing behind the slicers loads the slicer input, and the
# DACs sit on slicer nodes that the reset holds near vdd. The slicers' clocks are tied low in
# place of the clock path, so every slicer rests in reset and none kicks back into the CTLE.
PULSE_CELLS = ("rx_term", "bias_gen", "ctle_stage1", "ctle_stage2", "slicer")
PULSE_GROUNDED = ("ck", "ckb", "cke", "ckeb")
GROUND_NETS = ("vss", "0", "gnd")


def cpu_seconds():
    """CPU time of this process and of every simulator run it has waited for."""
    own = os.times()
    return own.user + own.system + own.children_user + own.children_system


class Stress:
    """Departures from the nominal lane for the tolerance runs and the margin scan.

    The transmitter's common mode reaches the block runs as well, because rx_term has no DC
    path for it and the CTLE's bias follows it. Ripple, duty cycle and the phase shift apply to
    the transistor lane alone, after training at the nominal condition.
    """

    def __init__(self, common_mode_v=CTLE_INPUT_CM, ripple_vpp=0.0, ripple_hz=500e6,
                 duty=0.5, phase_shift_s=0.0):
        self.common_mode_v = common_mode_v
        self.ripple_vpp = ripple_vpp
        self.ripple_hz = ripple_hz
        self.duty = duty
        self.phase_shift_s = phase_shift_s


NOMINAL = Stress()


def cells_netlist(standins=()):
    """The leaf subcircuits: signoff's netlist when it gave one, else ours (stand-ins swapped in)."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        if standins:
            raise SystemExit("stand-ins are for bring-up runs outside signoff")
        return Path(given).read_text()
    parts = []
    for leaf in LEAVES:
        path = ROOT / ("benches/standins" if leaf in standins else "circuits") / f"{leaf}.sp"
        if not path.is_file():
            raise spice.SimulationError(f"leaf {leaf} has no netlist at {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def split_cells(cells, folder):
    """Write each subcircuit of a netlist to its own file, so block runs use the same cells."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    current, lines = None, []
    for line in cells.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current, lines = words[1], []
        if current:
            lines.append(line)
        if words and words[0].lower() == ".ends" and current:
            (folder / f"{current}.sp").write_text("\n".join(lines) + "\n")
            current = None
    return folder


def trimmed_slice(text, cells, name, grounded=()):
    """rx_slice with only the instances of the given cells, as subcircuit `name`.

    A wire load or other two-terminal element stays when a kept instance reaches every net it
    touches, and the ports shrink to the nets still in use. The grounded nets are tied to vss
    in the kept instances, and an element left between grounds goes. Returns (netlist, ports).
    """
    lines = spice.logical_lines(text)
    heads = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise spice.SimulationError("rx_slice has no single .subckt ... .ends block")
    words = lines[heads[0]].split()
    ports = [w for w in words[2:] if "=" not in w]
    params = [w for w in words[2:] if "=" in w]
    ground = next((p for p in ports if p in GROUND_NETS), "0")

    kept, others, found = [], [], set()
    for line in spice.subckt_body(text):
        nodes = [w for w in line.split() if "=" not in w]
        kind = line[0].lower()
        if kind == "x":
            found.add(nodes[-1])
            if nodes[-1] in cells:
                kept.append(line)
        elif kind in "crl" and len(nodes) >= 3:
            others.append(line)
        else:
            raise spice.SimulationError(f"rx_slice line {line.split()[0]} can't be trimmed")
    missing = [c for c in cells if c not in found]
    if missing:
        raise spice.SimulationError(f"rx_slice has no instance of {', '.join(missing)}")
    absent = [n for n in grounded if n in ports]
    if absent:
        raise spice.SimulationError(f"port {', '.join(absent)} can't be tied to ground")

    if grounded:
        tied = []
        for line in kept:
            nodes = [w for w in line.split() if "=" not in w]
            values = [w for w in line.split() if "=" in w]
            pins = [ground if n in grounded else n for n in nodes[1:-1]]
            tied.append(" ".join([nodes[0]] + pins + [nodes[-1]] + values))
        kept = tied
    used = {n for line in kept for n in [w for w in line.split() if "=" not in w][1:-1]}
    for line in others:
        pins = line.split()[1:3]
        if all(n in GROUND_NETS or n in grounded for n in pins):
            continue
        if all(n in used or n in GROUND_NETS for n in pins):
            kept.append(line)
    ports = [p for p in ports if p in used or p in ("vdd", "vss")]
    netlist = "\n".join([f".subckt {name} {' '.join(ports + params)}"] + kept + [f".ends {name}", ""])
    return netlist, ports


def block_slice(folder, cells, name, grounded=()):
    """Write a trimmed rx_slice into folder and return its path and ports."""
    text, ports = trimmed_slice((ROOT / "circuits" / "rx_slice.sp").read_text(), cells, name,
                                grounded)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path, ports


def channel_netlist(folder, loss_db=None, shortened_by=BULK_DELAY):
    """The bench channel without its bulk delay, or the same line at another loss in dB at
    8 GHz."""
    from moori import channel
    path = Path(folder) / "channel.sp"
    loss = channel.LOSS_TARGET_DB if loss_db is None else loss_db
    path.write_text(channel.netlist(loss=loss, shortened_by=shortened_by))
    return path


# Decks

def _common(corner, cells, channel, vcm, ripple_vpp=0.0, ripple_hz=500e6,
            slice_path=ROOT / "circuits" / "rx_slice.sp"):
    supply = "{vdd}"
    if ripple_vpp:
        supply = f"SIN({{vdd}} {ripple_vpp / 2:.6g} {ripple_hz:.6g})"
    return (corner.header + cells + f"\n.include {slice_path}\n"
            f".include {channel}\n"
            f".param vcm={vcm}\n"
            f"Vdd {SUPPLY_NET} 0 {supply}\n"
            f"Iref {SUPPLY_NET} iref {IREF}\n"
            "* transmitter pads and channel\n"
            f"Rtxp txsp txp 50\nRtxn txsn txn 50\nCtxp txp 0 {PAD_CAP}\nCtxn txn 0 {PAD_CAP}\n"
            "Xch txp txn padp padn channel\n")


def phase_lines(prefix, code):
    """Select and thermometer line names of one interpolator, complements included, and their
    levels (0 or 1)."""
    return {f"{prefix}{name}": level for name, level in decode.phase_lines(code).items()}


def dac_lines(slicer, code):
    """Unit enable line names of one slicer's DAC and their levels (0 or 1)."""
    return {f"c{slicer}_{name}": level for name, level in decode.dac_lines(code).items()}


def _slice_instance(codes, draw, data_code, ports=None, cell="rx_slice", edge_plan=None):
    """Xrx with its DAC code and phase line sources. ports names a trimmed slice's ports,
    which the bench's nets follow by name, and edge_plan moves the edge interpolator through
    the codes of an EdgePlan instead of holding it 16 codes after the data one."""
    lines = []
    nets = ["padp", "padn", "ckip", "ckin", "ckqp", "ckqn", "iref", "rstb", "cal_short"]
    edge_code = (data_code + EDGE_OFFSET) % CODES
    for prefix, code in (("d", data_code), ("e", edge_code)):
        if prefix == "e" and edge_plan is not None:
            waves = interpolator.line_waves(edge_plan.first, edge_plan.changes, edge_plan.stop)
            for name, wave in waves.items():
                nets.append(f"e{name}")
                lines.append(f"Ve{name} e{name} 0 {wave}")
            continue
        for name, level in phase_lines(prefix, code).items():
            nets.append(name)
            lines.append(f"V{name} {name} 0 {{{'vdd' if level else '0'}}}")
    for s in DAC_SLICERS:
        for name, level in dac_lines(s, codes[s]).items():
            nets.append(name)
            lines.append(f"V{name} {name} 0 {{{'vdd' if level else '0'}}}")
    nets += [f"d{i}" for i in range(8)] + [f"e{i}" for i in range(4)]
    nets += ["ck2_logic", SUPPLY_NET, "0"]
    if ports is not None:
        nets = ["0" if p == "vss" else SUPPLY_NET if p == "vdd" else p for p in ports]
        lines = [line for line in lines if line.split()[1] in ports]
    params = " ".join(f"dvt_{s}_p={draw[s][0]} dvt_{s}_n={draw[s][1]}" for s in DAC_SLICERS)
    return "\n".join(lines) + f"\nXrx {' '.join(nets)} {cell} {params}\n"


def _pwl(times, values):
    pts = " ".join(f"{t:.4e} {v:.6g}" for t, v in zip(times, values))
    return f"PWL({pts})"


def _tx_sources(levels, t0):
    """Differential transmitter from per-UI levels in -1..1, 20 ps edges, centred on vcm."""
    times, values = [0.0], [levels[0]]
    for n, level in enumerate(levels):
        start = t0 + n * UI
        if level != values[-1]:
            times += [start, start + TX_EDGE]
            values += [values[-1], level]
    times.append(t0 + len(levels) * UI + 1e-9)
    values.append(values[-1])
    half = TX_SWING / 4
    p = _pwl(times, [half * v for v in values])
    n = _pwl(times, [-half * v for v in values])
    return f"Vtxp txsp txcm {p}\nVtxn txsn txcm {n}\nVtxcm txcm 0 {{vcm}}\n"


def _clock_sources(delay, duty=0.5):
    """cki and ckq, each differential behind 50 ohm a side, ckq a quarter period after cki.

    delay is the start of cki's rising ramp. The duty cycle applies to all four."""
    period = 2 * UI
    width = duty * period - CLOCK_EDGE
    lines = []
    for name, late, levels in (("ckip", 0.0, "0 {vdd}"), ("ckin", 0.0, "{vdd} 0"),
                               ("ckqp", QUADRATURE, "0 {vdd}"), ("ckqn", QUADRATURE, "{vdd} 0")):
        lines.append(f"V{name} {name}s 0 PULSE({levels} {delay + late:.4e} {CLOCK_EDGE} "
                     f"{CLOCK_EDGE} {width:.4e} {period:.4e})")
        lines.append(f"R{name} {name}s {name} 50")
    return "\n".join(lines) + "\n"


def saved_vectors(vectors):
    """The node voltages that the wrdata vectors need, for .save."""
    saved = []
    for vector in vectors:
        match = re.fullmatch(r"v\((.+)\)", vector)
        if match:
            saved += [f"v({net.strip()})" for net in match.group(1).split(",")
                      if f"v({net.strip()})" not in saved]
    return saved


def _control(stop, vectors, extra="", saves=(), ceiling=None):
    # KLU runs the lane about a fifth faster than Sparse with the same waveforms.
    # A stop time on a source breakpoint can end in "timestep too small" at the very last step,
    # so every run goes on 0.7 ps past its stop. The operating point of the whole slice fails
    # at ss 0 C and ff whatever the solver and stepping, so every run starts from zero (uic)
    # and its benches leave the circuit time to settle.
    # With a step ceiling above the 1 ps output step, `option interp` writes one grid point for
    # each time point taken, so the file's times run ahead of its data. Such a run writes the
    # simulator's own time points instead.
    save = " ".join(saved_vectors(vectors) + list(saves))
    stop_text = f"{stop + 0.7e-12:.5e}"
    if ceiling is None:
        tran, interp = f".tran 1p {stop_text} uic", "option interp\n"
    else:
        tran, interp = f".tran 1p {stop_text} 0 {ceiling:.3g} uic", ""
    return (f".options klu\n.save {save}\n{tran}\n.control\n"
            f"set wr_singlescale\n{interp}run\n{extra}"
            f"wrdata wave.txt {' '.join(vectors)}\necho moori_run_complete\n.endc\n.end\n")


# Block runs

def pulse_response(corner, cells, channel, vcm, folder, span=48 * UI - BULK_DELAY):
    """Response at the slicer input to one 1 UI pulse at the real swing, minus the idle level.

    Every slicer's clock is tied low, so the slicers rest in reset and load the CTLE as they
    do between decisions. The pulse leaves after 2.5 ns, when the line, the pads and the bias
    have settled from the run's zero start, and the run goes on for span after that.
    """
    t0 = 2.5e-9
    stop = t0 + span
    times = [0.0, t0, t0 + TX_EDGE, t0 + UI, t0 + UI + TX_EDGE, stop + 1e-9]
    vals = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
    half = TX_SWING / 4
    front, ports = block_slice(folder, PULSE_CELLS, "rx_front", PULSE_GROUNDED)
    deck = (_common(corner, cells, channel, vcm, slice_path=front)
            + f"Vtxp txsp txcm {_pwl(times, [half * v for v in vals])}\n"
            + f"Vtxn txsn txcm {_pwl(times, [-half * v for v in vals])}\nVtxcm txcm 0 {{vcm}}\n"
            + "Vcal cal_short 0 0\n"
            + _slice_instance({s: 0 for s in DAC_SLICERS}, {s: (0, 0) for s in DAC_SLICERS}, 0,
                              ports, "rx_front")
            + _control(stop, ["v(padp,padn)", "v(xrx.sp,xrx.sn)"]))
    spice.run(deck, folder, "pulse")
    wave = spice.read_wrdata(Path(folder) / "wave.txt", ["pad", "slicer_in"], until=stop)
    t = wave["time"] - t0
    idle = np.interp(-20e-12, t, wave["slicer_in"])
    return t, wave["slicer_in"] - idle


def bulk_delay_error_mv(full, short, removed, phase):
    """Largest difference (mV) between two pulse responses, each a (t, v) pair, at the taps one
    UI apart about the cursor at phase in full and at phase - removed in short.

    Only the taps that both responses hold are compared. Returns (error, taps compared).
    """
    try:
        k_full, h_full = model.taps(*full, phase)
        k_short, h_short = model.taps(*short, phase - removed)
    except model.ModelError as exc:
        raise measure.MeasurementError(f"the pulse responses share no cursor: {exc}") from None
    common = np.intersect1d(k_full, k_short)
    if len(common) < 8:
        raise measure.MeasurementError(f"the pulse responses share {len(common)} taps")
    difference = h_full[np.isin(k_full, common)] - h_short[np.isin(k_short, common)]
    if not np.all(np.isfinite(difference)):
        raise measure.MeasurementError("a pulse response holds values that are not numbers")
    return float(np.max(np.abs(difference))), len(common)


# The lock point

def table_seconds(table, key, code):
    """A phase table's entry for one code, in seconds."""
    values = table[key]
    if len(values) != CODES or not 0 <= code < CODES:
        raise model.ModelError(f"the phase table's {key} has no entry for code {code}")
    return float(values[code]) * 1e-12


def nearest_code(table, best_phase, near=0):
    """The data code whose ck edge lies nearest the model's best sampling instant.

    ck rises CLOCK_PHASE plus the table's delay after a bit leaves, give or take whole UIs,
    so the distance is taken modulo one UI. Two codes about half a period apart fit, and the
    one within a quarter period of `near` is taken.
    """
    def distance(c):
        late = CLOCK_PHASE + table_seconds(table, "data_ps", c) - best_phase
        return abs((late + UI / 2) % UI - UI / 2)

    candidates = [c for c in range(CODES) if abs((c - near + CODES // 2) % CODES - CODES // 2)
                  <= CODES // 4]
    return min(candidates, key=distance)


def sampling_instant(table, code, best_phase, aperture_s=0.0):
    """The instant after a bit leaves at which ck's slicers sample it, and the parity of those
    bits.

    ck rises at CLOCK_PHASE plus the table's delay, plus whole periods, after bit 0 leaves,
    and its slicers take the input an aperture later. The sampled bit is the one whose best
    instant lies within half a UI of that instant.
    """
    raw = CLOCK_PHASE + table_seconds(table, "data_ps", code) + aperture_s
    shift = int(round((best_phase - raw) / UI))
    return raw + shift * UI, shift % 2


# The lane

# A 2 ps ceiling took 0.31 of the transient's CPU off at tt and ss and moved the eye by under
# 0.5 mV and the clock edges by under 0.15 ps against 1 ps.
LANE_CEILING = 2e-12
LANE_VECTORS = (["v(padp,padn)", "v(xrx.sp,xrx.sn)", "v(xrx.ck2)", "v(ck2_logic)"]
                + [f"v(d{i})" for i in range(8)] + [f"v(e{i})" for i in range(4)]
                + ["idd", "v(xrx.ck)", "v(xrx.ckb)", "v(xrx.cke)"])
LANE_NAMES = (["pad", "slicer_in", "ck2", "ck2_logic"] + [f"d{i}" for i in range(8)]
              + [f"e{i}" for i in range(4)] + ["idd", "ck", "ckb", "cke"])


def lane_deck(corner, cells, channel, source_delay, codes, draw, bits, t0, data_code,
              stress=NOMINAL, edge_plan=None):
    stop = t0 + len(bits) * UI
    return (_common(corner, cells, channel, stress.common_mode_v, stress.ripple_vpp,
                    stress.ripple_hz)
            + _tx_sources([1.0 if b else -1.0 for b in bits], t0)
            + _clock_sources(source_delay, duty=stress.duty)
            + f"Vrstb rstb 0 PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 20e-12:.4e} {{vdd}})\n"
            + "Vcal cal_short 0 0\n"
            + _slice_instance(codes, draw, data_code, edge_plan=edge_plan)
            + _control(stop, LANE_VECTORS, "let idd = -i(vdd)\n", ["i(vdd)"], LANE_CEILING))


# Edge votes over the loop's codes

# A bang-bang loop never rests on one code. On the model it walks a limit cycle of seven to
# ten codes, and on transistors its votes balance over those codes, not at their rounded
# mean, where a noiseless lane reads every vote the same way unless the crossings happen to
# straddle that one code. So the edge interpolator plays the loop's codes in the lane, each
# for the share of the vote window that the loop spent on it, while ck holds the rounded
# mean. The window leaves room for the start and for the last words' latency.
VOTE_FROM_UI = 20
VOTE_UNTIL_UI = 136


@dataclasses.dataclass
class EdgePlan:
    first: int              # edge code from the start
    changes: list           # (time, edge code) in turn
    stop: float
    window: tuple           # instants whose edge samples vote
    lane_span: tuple        # where cke holds the lane's own edge code, settled


def edge_plan(shares, lane_code, source_delay, t0, stop):
    """The edge interpolator's codes over the vote window, lowest first, from the loop's
    {data code: share of words}. Each change waits for its code's slot edge, as in the phase
    table's sweep."""
    if not shares or abs(sum(shares.values()) - 1) > 1e-6:
        raise model.ModelError("the loop's code shares must add up to one")
    lane_edge = (lane_code + EDGE_OFFSET) % CODES

    def around(code):
        return (code + EDGE_OFFSET - lane_edge + CODES // 2) % CODES - CODES // 2

    order = sorted(shares, key=around)
    if lane_code not in shares:
        raise model.ModelError(f"the lane's code {lane_code} is not among the loop's codes")
    begin, end = t0 + VOTE_FROM_UI * UI, t0 + VOTE_UNTIL_UI * UI
    cumulative = np.cumsum([shares[c] for c in order])[:-1]
    changes = []
    for code, share_before in zip(order[1:], cumulative):
        edge = (code + EDGE_OFFSET) % CODES
        due = begin + share_before * (end - begin)
        offset = source_delay + (edge // 16) * QUADRATURE
        periods = np.ceil((due - interpolator.slot_change(offset, edge)) / (2 * UI))
        changes.append((interpolator.slot_change(offset + periods * 2 * UI, edge), edge))
    starts = [0.0] + [time for time, _ in changes]
    ends = [time for time, _ in changes] + [stop]
    index = order.index(lane_code)
    span = (max(starts[index] + 2 * 2 * UI, begin), ends[index])
    return EdgePlan((order[0] + EDGE_OFFSET) % CODES, changes, stop, (begin, end), span)


def measure_lane(wave, bits, t0, offset, thresholds, vdd, parity=0, aperture_s=0.0,
                 plan=None):
    """The lane's figures from its waveforms, bit n having left the transmitter at t0 + n UI.

    offset is the instant after a bit leaves at which its slicers sample it, an aperture
    after their clock's mid-rail crossing, and the bits of the given parity are the even
    phase's, sampled on ck. thresholds holds each data slicer's threshold in volts at the
    slicer input. The eye reads each bit an aperture after its own phase's recorded clock
    edge nearest the clock's instant, even bits on ck and odd bits on ckb. The crossings are
    timed against the edge clock's own edges, without the edge slicer's aperture. With an
    EdgePlan only the edge samples within its window vote, and the crossings are timed
    against cke's edges at the lane's own code, carried over the whole record.
    """
    t = wave["time"]
    delay = measure.pad_delay(t, wave["pad"], bits, t0, UI, TX_EDGE, LONGEST_PAD_DELAY)
    start_time = t0 + delay + START_UI * UI

    data = [wave[f"d{i}"] for i in range(8)]
    # the divider's reset and the zero start leave odd edges early on
    edges, words = measure.sample_words(t, data, wave["ck2_logic"], vdd, after=start_time)
    stream, capture, place = measure.words_to_stream(edges, words, WORD_ORDER)

    # d0 is an even bit, and the clocks put even bits on ck
    starts = measure.aligned_starts(capture[0], t0, delay, offset - delay, UI, parity=parity)
    start, errors, wrong = measure.compare(bits, stream, starts)
    sent_index = start + np.arange(len(stream))
    first_pad = t0 + sent_index[place == 0] * UI + delay
    latency = measure.latency_ui(capture[place == 0], first_pad, UI)

    # edge samples of the same words
    _, edge_words = measure.sample_words(t, [wave[f"e{i}"] for i in range(4)],
                                         wave["ck2_logic"], vdd, after=start_time)
    keep = None
    if plan is not None:
        later = sent_index.reshape(len(words), -1, 2)[:, :, 1]
        instant = t0 + later * UI + offset - UI / 2
        keep = (instant >= plan.window[0]) & (instant <= plan.window[1])
    edge_errors, transitions, late = measure.edge_errors(bits[sent_index], edge_words, words,
                                                         keep)
    if transitions == 0:
        raise measure.MeasurementError("no even-to-odd transition reached the edge slicer")

    # the demux launched each word on the last rise of ck2 before its capture
    launches = measure.crossings(t, wave["ck2"], vdd / 2, rising=True)
    before = np.searchsorted(launches, capture[place == 0]) - 1
    if np.any(before < 0):
        raise measure.MeasurementError("ck2 did not rise before a word was captured")
    launch = launches[before]
    launch_latency = measure.latency_ui(launch, first_pad, UI)

    # eye per phase at the recorded clock edges
    index = np.arange(len(bits))
    nominal = t0 + index * UI + offset - aperture_s
    usable = (nominal > start_time) & (nominal + UI < t[-1])
    even = index[usable] % 2 == parity
    clocked = measure.phase_instants(t, wave["ck"], wave["ckb"], vdd, nominal[usable], even, UI)
    cursor = clocked + aperture_s
    eyes = measure.phase_eyes(t, wave["slicer_in"], cursor, bits[usable], UI, thresholds, even)
    height, width = measure.worse_phase(eyes)
    lateness = clocked - nominal[usable]
    ckb_skew = float(lateness[~even].mean() - lateness[even].mean())

    # even-to-odd crossings against the edge slicer's clock
    crossing, crossing_count = measure.crossing_offset(
        t, wave["slicer_in"], wave["cke"], vdd, cursor, bits[usable], even,
        plan.lane_span if plan is not None else None)

    # d from the rise of ck2_logic, which reaches rx_logic's ck2 port, for the logic's SDC
    ck2_min, ck2_max = measure.ck2_to_d(t, wave["ck2_logic"], data, vdd, start_time)
    energy = measure.energy_pj_per_bit(t, wave["idd"], vdd, start_time, t[-1], BIT_RATE)

    figures = {
        "prbs_errors": errors,
        "prbs_bits": len(stream),
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width,
        "eye_height_even_mv": eyes["even"][0] * 1e3,
        "eye_height_odd_mv": eyes["odd"][0] * 1e3,
        "eye_width_even_ui": eyes["even"][1],
        "eye_width_odd_ui": eyes["odd"][1],
        "ckb_skew_ps": ckb_skew * 1e12,
        "latency_ui": latency,
        "launch_latency_ui": launch_latency,
        "energy_pj_per_bit": energy,
        "ck2_to_d_min_ps": ck2_min * 1e12,
        "ck2_to_d_max_ps": ck2_max * 1e12,
        "pad_delay_ui": delay / UI,
        "crossing_offset_ps": crossing * 1e12,
        "crossing_offset_abs_ps": abs(crossing) * 1e12,
        "crossing_count": crossing_count,
        "edge_errors": edge_errors,
        "edge_transitions": transitions,
        "edge_late_share": late / transitions,
    }
    return figures, dict(t=t, wave=wave, cursor=cursor, bits=bits[usable], eyes=eyes,
                         wrong=wrong)


def block_runs(corner, cells, folder, vcm=CTLE_INPUT_CM, loss_db=None, dac_workers=None,
               phase_table=True, apertures=True, details=None):
    """The model's parameters from the corner's own block runs, with the seed-1 draw.

    The interpolators' phase table and the slicers' apertures give the model its sampling
    instants at every code, and the table's run also gives the interpolators' own figures.
    Without the table the model takes an ideal one and no apertures. Returns (params, channel
    netlist, figures of the runs and their CPU seconds), and puts the aperture runs' own
    figures in details when it is given.
    """
    folder = Path(folder)
    runs = {}
    start = cpu_seconds()
    channel = channel_netlist(folder, loss_db)
    t, pulse = pulse_response(corner, cells, channel, vcm, folder / "pulse")
    model.write_pulse(folder / "pulse.txt", t, pulse,
                      f"pulse response at {corner.name}, schematic")
    runs["pulse_cpu_s"], start = cpu_seconds() - start, cpu_seconds()
    table = None
    if phase_table:
        table, figures = interpolator.measure_interpolators(corner, cells,
                                                            folder / "interpolator")
        runs.update(figures)
        runs["table_cpu_s"], start = cpu_seconds() - start, cpu_seconds()
    cells_folder = split_cells(cells, folder / "cells")
    draw = slicer_draw()
    slicers = dacstep.slicer_offsets(corner.header, folder / "dac",
                                     {s: draw[s] for s in SLICERS}, cells_folder,
                                     workers=dac_workers or DAC_WORKERS)
    offsets = {s: slicers[s]["offset_mv"] for s in SLICERS}
    offsets[EDGE] = edge_offset(corner, cells_folder, folder / "dac" / EDGE,
                                slicers[SLICERS[0]].get("common_mode_v"))
    runs["dac_cpu_s"] = cpu_seconds() - start
    params = model.ModelParams(
        pulse_t=t, pulse_v=pulse, offset_mv=offsets,
        step_mv={s: slicers[s]["step_mv"] for s in SLICERS},
        clock_delay_s=table_seconds(table, "data_ps", 0) if table else 0.0,
        noise_mv=NOISE_MV, jitter_ps=JITTER_PS,
        interpolator={k: list(table[k]) for k in ("data_ps", "edge_ps")} if table else None,
        corner=corner.name, source="schematic block runs")
    if apertures and table:
        start = cpu_seconds()
        found = slicer_apertures(corner, cells, folder / "aperture", params,
                                 slicers[SLICERS[0]].get("common_mode_v"))
        params = dataclasses.replace(params, aperture_edge_s=found["edge"]["aperture_s"],
                                     aperture_data_s=found["data"]["aperture_s"])
        if details is not None:
            details["apertures"] = found
        runs["aperture_cpu_s"] = cpu_seconds() - start
    return params, channel, runs


def aperture_codes(params):
    """The DAC codes at which the aperture runs take the edge slicer and the data slicer.

    The model needs the apertures before rx_logic trains on it, so we take the codes that the
    calibration and the h1 search will reach: the edge slicer's trim, and the data slicer's
    centre code where the loop will put the data instant. Both apertures move that instant
    alike, so the instant is taken without them. At ss the best phase gave code 3 and the
    lock instant code 1, against a trained code of -1.
    """
    step = params.step_mv[EDGE]
    trim = int(np.clip(np.round(-params.offset_mv[EDGE] / step), -64, 63))
    instant = model.expected_lock_code(params, CLOCK_PHASE)["data_phase_s"][0]
    data = model.ideal_codes(params, instant)[APERTURE_SLICER]
    return {EDGE: trim, APERTURE_SLICER: int(data)}


def slicer_apertures(corner, cells, folder, params, common_mode):
    """Apertures of the edge slicer and of a data slicer, each with the seed-1 draw and at
    the code it will train to. Returns {role: figures} as moori.aperture gives them, with
    each slicer's name and code."""
    codes = aperture_codes(params)
    draw = slicer_draw()

    # Each ramp passes the slicer's own threshold at its code, not 0 V. The slicer decides on
    # the input less its threshold, so a ramp through 0 V would reach a +h1 slicer's
    # threshold h1 / 6.7 mV/ps late, with unequal overdrive either side of it.
    if common_mode is None:
        common_mode = dacstep.front_end_common_mode(corner.header, folder,
                                                    split_cells(cells, Path(folder) / "cells"))
    under = [aperture.Slicer("edge", codes[EDGE], tuple(draw[EDGE]),
                             params.threshold_mv(EDGE, codes[EDGE]) * 1e-3),
             aperture.Slicer("data", codes[APERTURE_SLICER], tuple(draw[APERTURE_SLICER]),
                             params.threshold_mv(APERTURE_SLICER, codes[APERTURE_SLICER]) * 1e-3)]
    found, runs = aperture.measure_apertures(corner.header, cells, folder, under, common_mode,
                                             corner.vdd)
    for slicer, name in zip(under, (EDGE, APERTURE_SLICER)):
        found[slicer.role].update(slicer=name, code=slicer.code, runs=runs)
    return found


def aperture_figures(found):
    """The aperture runs' figures in ps, or none when the bench ran without them."""
    if found is None:
        return {}
    figures = {}
    for role in ("edge", "data"):
        entry = found[role]
        figures[f"aperture_{role}_ps"] = entry["aperture_s"] * 1e12
        figures[f"aperture_{role}_spread_ps"] = entry["spread_s"] * 1e12
        figures[f"aperture_{role}_code"] = entry["code"]
        figures[f"aperture_{role}_slope_mv_per_ps"] = entry["slope"] * 1e-9
    figures["aperture_runs"] = found["edge"]["runs"]
    return figures


def lock_code(trained):
    """The data code that the lane runs at: the loop's mean code over whole limit cycles on
    the model, rounded."""
    mean = trained.get("pi_code_mean")
    if mean is None:
        raise model.ModelError("the loop did not lock on the model, so the lane has no code")
    return int(round(float(mean))) % CODES


def edge_offset(corner, cells_folder, folder, level=None):
    """The edge slicer's threshold (mV) at code 0 with the seed-1 draw.

    Its DAC holds a trim alone, a few codes from 0, so the model takes its step as the mean
    of the data slicers' and we skip the outer codes' runs.
    """
    if level is None:
        level = dacstep.front_end_common_mode(corner.header, folder, cells_folder)
    dvt = tuple(slicer_draw()[EDGE])
    found = dacstep.thresholds(corner.header, [0], folder, cells_folder, level, dvt,
                               dacstep.OFFSET_RESOLUTION, {0: 1e3 * (dvt[1] - dvt[0])})
    return found["threshold_mv"][0]


def slicer_draw():
    """The seed-1 draw of every slicer, the edge slicer's after the four data slicers'."""
    return mismatch.draw(SEED, slicers=mismatch.ALL_SLICERS)


def run_model(corner, cells, folder, vcm=CTLE_INPUT_CM, loss_db=None, dac_workers=None,
              frozen=False):
    """Block runs, the model, and rx_logic trained on it in Icarus with its loop closed from
    the bench's clock phase.

    A frozen run trains with every sample at the model's best phase, whatever code the loop
    asks for, so it needs no phase table.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    details = {}
    params, channel, runs = block_runs(corner, cells, folder, vcm, loss_db, dac_workers,
                                       phase_table=not frozen, details=details)
    best = model.best_phase(params)
    start = cpu_seconds()
    if frozen:
        trained = rtl_sim.train(params, folder / "train", seed=SEED, phase_s=best)
    else:
        trained = rtl_sim.train(params, folder / "train", seed=SEED, clock_phase_s=CLOCK_PHASE,
                                delays=rtl_sim.analog_delays(corner.name))
    runs["training_cpu_s"] = cpu_seconds() - start

    # The swept table reads each code right after a step, later than the lane will hold it,
    # so the code where the loop first locks runs held and the table moves to it before the
    # loop trains again.
    if not frozen and trained.get("pi_code_mean") is not None:
        start = cpu_seconds()
        first = lock_code(trained)
        held = interpolator.measure_held(corner, cells, folder / "held", first)
        table, data_shift, edge_shift = interpolator.held_table(params.interpolator, first,
                                                                *held)
        params = dataclasses.replace(params, interpolator=table,
                                     clock_delay_s=table_seconds(table, "data_ps", 0))
        runs.update(held_code=first, held_data_shift_ps=data_shift * 1e12,
                    held_edge_shift_ps=edge_shift * 1e12,
                    first_pi_code_mean=float(trained["pi_code_mean"]))
        runs["held_cpu_s"] = cpu_seconds() - start
        start = cpu_seconds()
        trained = rtl_sim.train(params, folder / "train_held", seed=SEED,
                                clock_phase_s=CLOCK_PHASE,
                                delays=rtl_sim.analog_delays(corner.name))
        runs["training_cpu_s"] += cpu_seconds() - start
    codes = {s: int(trained["codes"][s]) for s in SLICERS}
    codes[EDGE] = int(trained["code_ed"])
    figures = {"training_failures": trained["training_failures"]}
    figures.update({f"code_{s}": codes[s] for s in DAC_SLICERS})

    # A loop that never locked leaves the lane no code, but the training's own figures still
    # print, so that the model bench's row reads the failure instead of a bench that stopped
    if frozen or trained.get("pi_code_mean") is None:
        if frozen:
            figures.update(_model_figures(params, codes, best))
            figures.update(runs)
        return figures, dict(params=params, channel=channel, phase=best if frozen else None,
                             parity=None, codes=codes, pi_code=None)
    code = lock_code(trained)
    phase, parity = sampling_instant(params.interpolator, code, best, params.aperture_data_s)
    figures.update({
        "pi_code": code,
        "pi_code_mean": float(trained["pi_code_mean"]),
        "best_phase_code": nearest_code(params.interpolator, best - params.aperture_data_s,
                                        code),
    })
    figures.update(_model_figures(params, codes, phase))
    figures.update({
        "clock_table_ps": table_seconds(params.interpolator, "data_ps", code) * 1e12,
        "edge_table_ps": table_seconds(params.interpolator, "edge_ps",
                                       (code + EDGE_OFFSET) % CODES) * 1e12,
    })
    figures.update(aperture_figures(details.get("apertures")))
    figures.update(runs)
    held = trained["pi_code_trace"][trained["pi_done_word"]:]
    return figures, dict(params=params, channel=channel, phase=phase, parity=parity,
                         codes=codes, pi_code=code, shares=model.lock_shares(held))


def _model_figures(params, codes, phase):
    analysis = model.analyse(params, codes, phase)
    figures = {
        "model_eye_height_mv": analysis["eye_height_mv"],
        "model_eye_width_ui": analysis["eye_width_held_ui"],
        "ber_log10": analysis["ber_log10"],
        "sampling_phase_ps": phase * 1e12,
        "pulse_h0_mv": analysis["h0_mv"],
        "pulse_h1_mv": analysis["h1_mv"],
        "residual_isi_mv": analysis["isi_mv"],
        "pd_eye_height_mv": analysis["pd_eye_height_mv"],
    }
    for s in DAC_SLICERS:
        figures[f"offset_{s}_mv"] = params.offset_mv[s]
        figures[f"step_{s}_mv"] = params.step_mv[s]
    return figures


def transistor_thresholds(corner, cells, folder, codes, expected_mv, dac_workers=None):
    """Each slicer's threshold (mV) bisected on transistors at its trained code.

    Every slicer gets the seed-1 draw and sits at the front end's common mode for the corner,
    as in the block runs that gave the model its offsets and steps. The search starts in a
    window about the expected threshold and widens when the flip lies outside it, so that a
    large error still prints as a figure instead of stopping the lane.
    """
    folder = Path(folder)
    cells_folder = split_cells(cells, folder / "cells")
    level = dacstep.front_end_common_mode(corner.header, folder, cells_folder)
    draw = slicer_draw()

    def one(slicer):
        code = codes[slicer]
        found = dacstep.thresholds(corner.header, [code], folder / slicer, cells_folder, level,
                                   tuple(draw[slicer]), dacstep.OFFSET_RESOLUTION,
                                   {code: expected_mv[slicer]})
        return slicer, found["threshold_mv"][code]

    with ThreadPoolExecutor(max_workers=dac_workers or DAC_WORKERS) as pool:
        return dict(pool.map(one, DAC_SLICERS))


def run_lane(corner, cells, folder, stress=NOMINAL, loss_db=None, dac_workers=None):
    """The model bench, then the transistor lane at the trained phase code and DAC codes with
    the same draw.

    A phase shift moves the bench's clocks against the data after training, and the bit
    comparison and the eye follow the shifted sampling instant.
    """
    folder = Path(folder).resolve()
    figures, trained = run_model(corner, cells, folder, stress.common_mode_v, loss_db, dac_workers)
    if trained["pi_code"] is None:
        raise model.ModelError("the loop did not lock on the model, so the lane has no code")
    params, phase, codes = trained["params"], trained["phase"], trained["codes"]
    thresholds = {s: params.threshold_mv(s, codes[s]) * 1e-3 for s in SLICERS}

    # thresholds on transistors at the trained codes
    start = cpu_seconds()
    expected = {s: params.threshold_mv(s, codes[s]) for s in DAC_SLICERS}
    bisected = transistor_thresholds(corner, cells, folder / "thresholds", codes, expected,
                                     dac_workers)
    worst, errors = measure.threshold_errors(expected, bisected, DAC_SLICERS)
    figures["threshold_error_mv"] = worst
    for s in DAC_SLICERS:
        figures[f"threshold_{s}_mv"] = bisected[s]
        figures[f"threshold_error_{s}_mv"] = errors[s]
    figures["threshold_cpu_s"] = cpu_seconds() - start
    figures["block_runs_cpu_s"] = sum(figures.get(f"{stage}_cpu_s", 0.0) for stage in
                                      ("pulse", "table", "held", "dac", "aperture",
                                       "threshold"))

    # Bit n leaves the transmitter at t0 + n UI, and cki's rising ramp starts CLOCK_PHASE
    # after bit 0 leaves
    t0 = 100e-12
    bits = prbs7(LANE_UI)
    source_delay = (t0 + CLOCK_PHASE + stress.phase_shift_s) % (2 * UI)
    start = cpu_seconds()
    plan = edge_plan(trained["shares"], trained["pi_code"], source_delay, t0,
                     t0 + len(bits) * UI)
    figures["edge_codes_played"] = len(trained["shares"])
    deck = lane_deck(corner, cells, trained["channel"], source_delay, codes, slicer_draw(),
                     bits, t0, trained["pi_code"], stress, plan)
    spice.run(deck, folder / "lane", "lane")
    figures["transient_cpu_s"] = cpu_seconds() - start
    wave = spice.read_wrdata(folder / "lane" / "wave.txt", LANE_NAMES, until=t0 + LANE_UI * UI,
                             longest_step=LANE_CEILING)
    lane_figures, result = measure_lane(wave, bits, t0, phase + stress.phase_shift_s,
                                        thresholds, corner.vdd, trained["parity"],
                                        params.aperture_data_s, plan)

    figures.update(lane_figures)
    figures["crossing_after_aperture_ps"] = (lane_figures["crossing_offset_ps"]
                                             - params.aperture_edge_s * 1e12)

    # A closed transistor eye leaves the agreement unprinted, so its row fails on the missing
    # figure while the errors and the eye still reach the tolerance runs and the margin scan.
    if lane_figures["eye_height_mv"] > 0:
        figures["model_eye_error_pct"] = eye_error_pct(figures["model_eye_height_mv"],
                                                       lane_figures["eye_height_mv"])
    return figures, result


def eye_error_pct(model_mv, transistors_mv):
    """The model's eye height error as a share of the transistors' eye."""
    if transistors_mv <= 0:
        raise measure.MeasurementError("the transistor eye is closed, so the model can't be held to it")
    return 100 * abs(model_mv - transistors_mv) / transistors_mv


def plot_eye(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, v = result["t"], result["wave"]["slicer_in"]
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for c, b in zip(result["cursor"][1:], result["bits"][1:]):
        keep = (t > c - UI) & (t < c + UI)
        ax.plot((t[keep] - c) / UI, v[keep] * 1e3, color="tab:blue" if b else "tab:red",
                lw=0.4, alpha=0.5)
    ax.set_xlabel("time from sampling instant (UI)")
    ax.set_ylabel("slicer input (mV)")
    ax.set_xlim(-1, 1)
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None, bench="lane"):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--standin", default="", help="comma-separated leaves to run as stand-ins")
    parser.add_argument("--plot", default=None)
    for name in ("vdd", "temp", "res-scale", "cap-scale", "wire-ff"):
        parser.add_argument(f"--{name}", type=float, default=None)
    parser.add_argument("--common-mode", type=float, default=CTLE_INPUT_CM,
                        help="transmitter common mode (V)")
    parser.add_argument("--ripple-mvpp", type=float, default=0.0, help="supply ripple at 500 MHz")
    parser.add_argument("--duty", type=float, default=0.5, help="8 GHz clock duty cycle")
    parser.add_argument("--phase-shift-ps", type=float, default=0.0)
    args = parser.parse_args(argv)
    overrides = {k: getattr(args, k) for k in ("vdd", "temp", "res_scale", "cap_scale", "wire_ff")
                 if getattr(args, k) is not None}
    corner = Corner(args.corner, **overrides)
    stress = Stress(common_mode_v=args.common_mode, ripple_vpp=args.ripple_mvpp * 1e-3,
                    duty=args.duty, phase_shift_s=args.phase_shift_ps * 1e-12)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder
                  or ROOT / "build" / bench / corner.name)
    standins = [s for s in args.standin.split(",") if s]
    started = time.process_time()
    children = os.times().children_user
    try:
        cells = cells_netlist(standins)
        if bench == "model":
            figures, result = run_model(corner, cells, folder, stress.common_mode_v, frozen=True)
        else:
            figures, result = run_lane(corner, cells, folder, stress)
    except (spice.SimulationError, measure.MeasurementError, model.ModelError,
            rtl_sim.RtlSimError) as exc:
        print(f"{bench} failed: {exc}", file=sys.stderr)
        return 1
    figures["cpu_s"] = time.process_time() - started + os.times().children_user - children
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot and bench == "lane":
        plot_eye(result, args.plot, f"Slicer input, transistor lane at {corner.name} (schematic)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
