"""The timing bench: setup and hold margins from the select latches and the edge latch through
the demux trees, and the unrolled tap's loop slack."""

import re
from pathlib import Path

import numpy as np

from moori import dacstep, decode, measure, spice
from moori.bench import bench_main
from moori.lane import cells_netlist, split_cells
from moori.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
UI = 62.5e-12
CLOCK_EDGE = 12e-12
CLOCK_DELAY = 100e-12
INSERTION_GUESS = 15e-12
RESET_RELEASE = 300e-12
DATA_EDGE = 20e-12
TEST_EDGE = 10e-12
SMALL_INPUT = 0.020        # differential, the smallest input a slicer must resolve
LARGE_INPUT = 0.150
ARRIVAL_UI = 64
START = 0.9e-9
OFFSET_RANGE = (-20e-12, 60e-12)     # closing clock edge less data edge
SEARCH_STEPS = 7
CHECK_GUARD = 5e-12
WINDOW_SETTLE = 100e-12
WINDOW_LENGTH = 1.0e-9

# The window decks loosen the current tolerance to 100 pA. At the default 1 pA the test cells
# took about eight Newton iterations a time point and three times the CPU, and the looser
# tolerance moved no edge by more than 0.01 ps.
WINDOW_OPTIONS = "klu abstol=1e-10"

FRONT_END = ("xterm", "xctle1", "xctle2")

# The bench drives both clock buffers' inputs, the interpolators' outputs, through 50 ohm with
# 12 ps edges like the former clock pins, so the runs pay for no interpolator. The edge buffer's
# input comes half a UI after the data buffer's, where the data code plus 16 puts it.
INTERPOLATORS = ("xpid", "xpie")
EDGE_SPACING = UI / 2
SPACING_ALLOWANCE = 4e-12
EDGE_SLICER = "xsed"

# The edge path's own blocks, which the current run takes out for its reference
EDGE_PATH = ("xclke", "xsed", "xded", "xel", "xrt_ed", "xdm_ed", "xdm_eda", "xdm_edb")
CURRENT_WORDS = 2

# Stages of the path: each data net and the clock whose edges capture it
STAGES = {
    "select_to_retimer": {"qe": "ck", "qo": "ckb"},
    "retimer_to_demux": {"re": "ck4e", "ro": "ck4o"},
    "demux_to_demux": {"ea": "ck2", "eb": "ck2", "oa": "ck2", "ob": "ck2"},
    "demux_to_logic": {f"d{i}": "ck2_logic" for i in range(8)},
    "edge_latch_to_retimer": {"qed": "cke"},
    "edge_retimer_to_demux": {"red": "ck4o"},
    "edge_demux_to_demux": {"eda": "ck2", "edb": "ck2"},
    "edge_demux_to_logic": {f"e{i}": "ck2_logic" for i in range(4)},
}
EDGE_STAGES = [s for s in STAGES if s.startswith("edge_")]

# The one hand-off from cke into the ck domain. Every edge of its data net is launched by cke,
# so moving the edge clock moves them all alike, and the spacing allowance is judged by moving
# the recorded edges.
CROSSING = "edge_retimer_to_demux"

# The latch that each edge of a capturing clock closes. The logic captures on the fall of
# ck2_logic, the divider's clock for it.
CLOSING = {
    ("select_to_retimer", "ck"): {"rise": "rt_e"},
    ("select_to_retimer", "ckb"): {"rise": "rt_o"},
    ("retimer_to_demux", "ck4e"): {"fall": "dm_e.early", "rise": "dm_e.late"},
    ("retimer_to_demux", "ck4o"): {"fall": "dm_o.early", "rise": "dm_o.late"},
    ("demux_to_demux", "ck2"): {"fall": "second.early", "rise": "second.late"},
    ("demux_to_logic", "ck2_logic"): {"fall": None},
    ("edge_latch_to_retimer", "cke"): {"rise": "rt_ed"},
    ("edge_retimer_to_demux", "ck4o"): {"fall": "dm_o.early", "rise": "dm_o.late"},
    ("edge_demux_to_demux", "ck2"): {"fall": "second.early", "rise": "second.late"},
    ("edge_demux_to_logic", "ck2_logic"): {"fall": None},
}

# Test cells of the window runs: cell, clock pair, first closing edge, and the events in order
TEST_CELLS = {
    "rt_e": ("retimer", ("ck", "ckb"), "rise", [("rt_e", "rise"), ("rt_e", "fall")]),
    "rt_o": ("retimer", ("ckb", "ck"), "rise", [("rt_o", "rise"), ("rt_o", "fall")]),
    "rt_ed": ("retimer", ("cke", "ckeb"), "rise", [("rt_ed", "rise"), ("rt_ed", "fall")]),
    "dm_e": ("demux_1to2", ("ck4e", "ck4eb"), "fall",
             [("dm_e.early", "rise"), ("dm_e.late", "fall"), ("dm_e.early", "fall"),
              ("dm_e.late", "rise")]),
    "dm_o": ("demux_1to2", ("ck4o", "ck4ob"), "fall",
             [("dm_o.early", "rise"), ("dm_o.late", "fall"), ("dm_o.early", "fall"),
              ("dm_o.late", "rise")]),
    "second_a": ("demux_1to2", ("ck2", "ck2b"), "fall",
                 [("second.early", "rise"), ("second.late", "fall")]),
    "second_b": ("demux_1to2", ("ck2", "ck2b"), "fall",
                 [("second.early", "fall"), ("second.late", "rise")]),
}

CLOCKS = ["ck", "ckb", "ck4e", "ck4eb", "ck4o", "ck4ob", "ck2", "ck2b", "cke", "ckeb"]
LOGIC_CLOCK = "ck2_logic"
DATA = (["qe", "qo", "re", "ro", "ea", "eb", "oa", "ob"] + [f"d{i}" for i in range(8)]
        + ["qed", "red", "eda", "edb"] + [f"e{i}" for i in range(4)])


# Netlist

def back_end(slice_text, test_inputs=(), dropped=(), edge_input=False):
    """rx_slice's body at the top level without the front end and the interpolators, so the
    bench drives sp and sn and the clock buffers' inputs.

    An instance named in test_inputs takes its data input (its first node) from net t_<name>,
    and an instance named in dropped is left out. With edge_input the edge slicer reads
    sep and sen instead of sp and sn.
    Returns (netlist, parameter lines, DAC code nets).
    """
    lines = spice.logical_lines(slice_text)
    header = [w for w in lines if w.lower().startswith(".subckt")]
    if len(header) != 1 or not any(w.lower().startswith(".ends") for w in lines):
        raise spice.SimulationError("rx_slice has no single .subckt ... .ends block")
    words = header[0].split()
    ports = [w for w in words[2:] if "=" not in w]
    params = [f".param {w}" for w in words[2:] if "=" in w]
    kept, caps = [], []
    for line in spice.subckt_body(slice_text):
        key = line.split()[0].lower()
        if key in FRONT_END or key in INTERPOLATORS or key in dropped:
            continue
        if key.startswith("c"):
            caps.append(line)
            continue
        parts = line.split()
        if key in test_inputs:
            parts[1] = f"t_{key[1:]}"
        if edge_input and key == EDGE_SLICER:
            parts[1:3] = ["sep", "sen"]
        kept.append(" ".join(parts))
    used = {n for line in kept for n in line.split()[1:] if "=" not in n}
    used |= {"sp", "sn"}
    if edge_input and not any(x.split()[0].lower() == EDGE_SLICER for x in kept):
        raise spice.SimulationError("rx_slice has no edge slicer")
    for line in caps:
        if line.split()[1] in used:
            kept.append(line)
    missing = [k for k in test_inputs if not any(x.split()[0].lower() == k for x in kept)]
    if missing:
        raise spice.SimulationError(f"rx_slice has no instance {', '.join(missing)}")
    codes = [p for p in ports if re.fullmatch(r"c(?:[pm][eo]|ed)_[pn]\d", p) and p in used]
    if "iref" in used:
        codes.append("iref")
    return "\n".join(kept) + "\n", params, codes


def _pwl(times, values):
    return "PWL(" + " ".join(f"{t:.5e} {v:.6g}" for t, v in zip(times, values)) + ")"


def _clock_pair(prefix, delay):
    period = 2 * UI
    width = UI - CLOCK_EDGE
    return [
        f"V{prefix}p {prefix}ps 0 PULSE(0 {{vdd}} {delay:.4e} {CLOCK_EDGE} {CLOCK_EDGE} {width:.4e} {period:.4e})",
        f"V{prefix}n {prefix}ns 0 PULSE({{vdd}} 0 {delay:.4e} {CLOCK_EDGE} {CLOCK_EDGE} {width:.4e} {period:.4e})",
        f"R{prefix}p {prefix}ps {prefix}_p 50",
        f"R{prefix}n {prefix}ns {prefix}_n 50",
    ]


def _sources(corner, codes, spacing=EDGE_SPACING):
    lines = [
        "Vss vss 0 0",
        "Vdd vdd vss {vdd}",
        *_clock_pair("pid", CLOCK_DELAY),
        *_clock_pair("pie", CLOCK_DELAY + spacing),
        f"Vrstb rstbs 0 PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 20e-12:.4e} {{vdd}})",
        "Rrstb rstbs rstb 1k",
    ]
    # every DAC at code 0
    levels = decode.dac_lines(0)
    lines += [f"V{c} {c} vss {{{'vdd' if levels[c.split('_')[1]] else 0}}}"
              for c in codes if c != "iref"]
    if "iref" in codes:
        lines.append("Iref vdd iref 20u")
    return "\n".join(lines) + "\n"


def _control(stop, vectors, options="klu"):
    return (f".options {options}\n.tran 1p {stop + 0.7e-12:.5e} uic\n.control\nset wr_singlescale\n"
            f"option interp\nrun\nwrdata wave.txt "
            f"{' '.join(v if v.startswith('i(') else f'v({v})' for v in vectors)}\n"
            "echo moori_run_complete\n.endc\n.end\n")


def _deck(corner, cells, body, params, codes, stimulus, stop, vectors, title,
          spacing=EDGE_SPACING):
    return (f"* {title}\n" + corner.header + cells + "\n" + "\n".join(params) + "\n"
            + _sources(corner, codes, spacing) + stimulus + body + _control(stop, vectors))


TEST_DRIVER = """.subckt timing_driver in out vdd vss
Np out in vdd vdd pmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nn out in vss vss nmos_lvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
.ends
"""


# Waveforms

def edges(t, v, vdd):
    """Every crossing of vdd/2, as (times, directions) in time order, direction +1 rising."""
    rises = measure.crossings(t, v, vdd / 2, rising=True)
    falls = measure.crossings(t, v, vdd / 2, rising=False)
    times = np.concatenate([rises, falls])
    kinds = np.concatenate([np.ones(len(rises), int), -np.ones(len(falls), int)])
    order = np.argsort(times)
    return times[order], kinds[order]


def level_at(t, v, when, vdd):
    """The bit that v holds at each time in when (1 above vdd/2)."""
    return (np.interp(when, t, v) > vdd / 2).astype(int)


# Arrivals and margins

def stage_margins(data_edges, capture_edges, offsets, start):
    """Worst setup and hold margin of one data net against the edges that capture it.

    data_edges is (times, directions) of the net and capture_edges those of the capturing
    clock. offsets maps (clock direction, data direction) to the sampling offset of the latch
    that that clock edge closes: a data edge leading the clock edge by more than the offset is
    taken. A transition's setup margin is its lead on the next closing edge less the offset,
    and its hold margin is its lag behind the previous closing edge plus the offset. Returns
    None when no transition after start falls between two closing edges.
    """
    times, dirs = data_edges
    clock_times, clock_dirs = capture_edges
    if len(clock_times) < 2:
        raise measure.MeasurementError("the capturing clock has fewer than two edges")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(clock_times)):
        raise measure.MeasurementError("edge times that are not numbers")
    keys = {1: "rise", -1: "fall"}
    closing = [(c, keys[d]) for c, d in zip(clock_times, clock_dirs)
               if any(k[0] == keys[d] for k in offsets)]
    if len(closing) < 2:
        raise measure.MeasurementError("no clock edge closes a latch")
    closing_times = np.array([c for c, _ in closing])
    setup, hold = np.inf, np.inf
    counted = 0
    for t_d, d in zip(times, dirs):
        if t_d < start:
            continue
        after = np.nonzero(closing_times > t_d)[0]
        before = np.nonzero(closing_times <= t_d)[0]
        if len(after) == 0 or len(before) == 0:
            continue
        next_time, next_kind = closing[after[0]]
        prev_time, prev_kind = closing[before[-1]]
        setup = min(setup, next_time - t_d - offsets[(next_kind, keys[d])])
        hold = min(hold, t_d - prev_time + offsets[(prev_kind, keys[d])])
        counted += 1
    if counted == 0:
        return None
    return setup, hold


# Capture windows

def simplify(times, values, tolerance):
    """The fewest points whose straight segments stay within tolerance of the waveform."""
    keep = np.zeros(len(times), bool)
    keep[[0, -1]] = True
    stack = [(0, len(times) - 1)]
    while stack:
        first, last = stack.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = np.interp(times[inner], times[[first, last]], values[[first, last]])
        worst = int(np.argmax(np.abs(values[inner] - line)))
        if abs(values[inner][worst] - line[worst]) > tolerance:
            split = inner[worst]
            keep[split] = True
            stack += [(first, split), (split, last)]
    return times[keep], values[keep]


def replay(t, v, start, period, stop, step=1e-12, tolerance=8e-3):
    """One period of a recorded clock from start, repeated from time zero to stop.

    Only the points needed within tolerance are kept, which keeps the window decks short.
    """
    times = np.arange(0.0, stop + step, step)
    return simplify(times, np.interp(start + np.mod(times, period), t, v), tolerance)


def quiet_point(edge_lists, start, span):
    """The middle of the longest stretch in [start, start + span) with no clock edge, where a
    replayed clock can wrap around without a glitch on an edge."""
    inside = sorted(e for times in edge_lists for e in times if start <= e < start + span)
    points = [start] + inside + [start + span]
    gaps = np.diff(points)
    best = int(np.argmax(gaps))
    return (points[best] + points[best + 1]) / 2


def _clock_source(name, times, values):
    """A replayed clock as a B source's pwl(), which sets no breakpoints. A PWL source's corner
    every picosecond or so tripled the window runs' time points."""
    points = ", ".join(f"{t:.5e}, {v:.6g}" for t, v in zip(times, values))
    return f"B{name} {name} vss V=pwl(time, {points})\n"


def plan_cell(clock_edges, first, events, offsets, begin):
    """Data edges and checks for one test cell.

    events lists (latch, data direction) at successive closing edges, the first of direction
    first after begin. Each event moves one data edge to offsets[event] before its closing
    edge (the clock less the edge). Returns the data edge times (the input starts low), and
    per event (latch, direction, closing time, check time, planned edge time).
    """
    all_times, all_dirs = clock_edges
    sign = 1 if first == "rise" else -1
    times, dirs = all_times, all_dirs
    if not any(latch.endswith(".late") for latch, _ in events):
        times, dirs = times[dirs == sign], dirs[dirs == sign]
    start = np.nonzero((times > begin) & (dirs == sign))[0]
    if len(start) == 0:
        raise measure.MeasurementError("no clock edge to start the test events")
    index = start[0]
    level, data, rows = 0, [], []
    previous = None
    for latch, direction in events:
        if index >= len(times):
            raise measure.MeasurementError("the clock ends before the test events do")
        close, close_dir = times[index], dirs[index]
        before = 0 if direction == "rise" else 1
        earliest = close - OFFSET_RANGE[1]
        if level != before:
            last = earliest - 60e-12 if previous is None else previous - OFFSET_RANGE[0]
            data.append((last + earliest) / 2)
        edge = close - offsets[(latch, direction)]
        data.append(edge)
        level = 1 - before
        later = all_times[all_times > close]
        later_dirs = all_dirs[all_times > close]
        if latch.endswith(".early"):
            shown = later[later_dirs == 1][0]
            check = later[(later_dirs == -1) & (later > shown)][0]
        else:
            check = later[later_dirs == -close_dir][0]
        rows.append((latch, direction, close, check - CHECK_GUARD, edge))
        previous = close
        index += 1
    if np.any(np.diff(data) < 2 * TEST_EDGE):
        raise measure.MeasurementError(f"test events overlap at {np.round(np.array(data) * 1e12, 1)} ps")
    return data, rows


def _test_source(name, times, vdd):
    """An inverted PWL into the test driver, so the driver's output steps at the given times."""
    pts_t, pts_v = [0.0], [vdd]
    level = 0
    for t in times:
        pts_t += [t - TEST_EDGE / 2, t + TEST_EDGE / 2]
        pts_v += [vdd * (1 - level), vdd * level]
        level = 1 - level
    pts_t.append(times[-1] + 1e-9)
    pts_v.append(pts_v[-1])
    return (f"Vs_{name} s_{name} vss {_pwl(pts_t, pts_v)}\n"
            f"Xtd_{name} s_{name} t_{name} vdd vss timing_driver\n"
            f"Cw_t_{name} t_{name} vss {{wire_ff*cap_scale*1f}}\n")


def _test_cell(name, cell, clocks):
    outputs = f"o_{name}" if cell == "retimer" else f"o_{name}0 o_{name}1"
    nets = [f"o_{name}"] if cell == "retimer" else [f"o_{name}0", f"o_{name}1"]
    caps = "".join(f"Cw_{n} {n} vss {{wire_ff*cap_scale*1f}}\n" for n in nets)
    return f"Xw_{name} t_{name} {clocks[0]} {clocks[1]} {outputs} vdd vss {cell}\n" + caps


def output_of(name, latch):
    if TEST_CELLS[name][0] == "retimer":
        return f"o_{name}"
    return f"o_{name}0" if latch.endswith(".early") else f"o_{name}1"


def measured_offset(test_edges, close, planned):
    """The offset as it came out at the cell's pins, from the test edge nearest the plan."""
    times, _ = test_edges
    if len(times) == 0:
        raise measure.MeasurementError("the test input never switched")
    edge = times[np.argmin(np.abs(times - planned))]
    if abs(edge - planned) > 30e-12:
        raise measure.MeasurementError("a test edge came out far from its planned time")
    return close - edge


class Search:
    """Bisection of one offset: where the latch stops taking the new bit."""

    def __init__(self, low, high):
        self.low, self.high = low, high
        self.passed, self.failed = [], []

    def value(self):
        return (self.low + self.high) / 2

    def update(self, tried, measured, took_new_bit):
        if took_new_bit:
            self.high = tried
            self.passed.append(measured)
        else:
            self.low = tried
            self.failed.append(measured)

    def result(self):
        """Midway between the smallest offset that took the new bit and the largest that did not."""
        if not self.passed or not self.failed:
            raise measure.MeasurementError("a search never both passed and failed inside its range")
        return (min(self.passed) + max(self.failed)) / 2


def search_windows(corner, cells, folder, clocks, steps=SEARCH_STEPS):
    """The sampling offset of every latch for each data direction, from test cells clocked by
    the recorded clocks. A data edge that leads the closing clock edge by more than the offset
    is taken.

    clocks maps each clock net to (times, values) from time zero. Returns
    {latch: {data direction: offset}}.
    """
    vdd = corner.vdd
    stop = clocks["ck"][0][-1]
    clock_edges = {c: edges(*clocks[c], vdd) for c in clocks}
    searches = {event: Search(*OFFSET_RANGE) for v in TEST_CELLS.values() for event in v[3]}
    fixed = (TEST_DRIVER + "".join(_clock_source(c, *clocks[c]) for c in clocks)
             + "".join(_test_cell(name, cell, pair) for name, (cell, pair, _, _)
                       in TEST_CELLS.items()))
    probes = [f"t_{name}" for name in TEST_CELLS]
    probes += sorted({output_of(name, latch) for name, v in TEST_CELLS.items() for latch, _ in v[3]})
    for step in range(steps):
        offsets = {event: search.value() for event, search in searches.items()}
        plans = {}
        end = 0.0
        for name, (_, pair, first, events) in TEST_CELLS.items():
            data, rows = plan_cell(clock_edges[pair[0]], first, events, offsets, WINDOW_SETTLE)
            plans[name] = (data, rows)
            end = max(end, max(r[3] for r in rows) + 20e-12)
        if end > stop:
            raise measure.MeasurementError("the recorded clocks are shorter than the test events")
        stimulus = fixed + "".join(_test_source(name, plans[name][0], vdd) for name in plans)
        deck = (f"* timing windows, step {step}\n" + corner.header + cells + "\n"
                + "Vss vss 0 0\nVdd vdd vss {vdd}\n" + stimulus
                + _control(end, probes, WINDOW_OPTIONS))
        spice.run_either_solver(deck, folder / "windows", f"step{step}")
        wave = spice.read_wrdata(folder / "windows" / "wave.txt", probes, until=end)
        t = wave["time"]
        for name, (data, rows) in plans.items():
            test_edges = edges(t, wave[f"t_{name}"], vdd)
            for latch, direction, close, check, planned in rows:
                got = level_at(t, wave[output_of(name, latch)], [check], vdd)[0]
                seen = measured_offset(test_edges, close, planned)
                new_bit = 1 if direction == "rise" else 0
                searches[(latch, direction)].update(offsets[(latch, direction)], seen,
                                                    got == new_bit)
    windows = {}
    for (latch, direction), search in searches.items():
        windows.setdefault(latch, {})[direction] = search.result()
    return windows


# The bench

def _nrz_input(positive, negative, bits, amplitudes, vcm, period):
    """Differential NRZ from ctle_stage2's output impedance, one bit a period, the first
    period starting half a UI before the first sampling clock edge."""
    start = CLOCK_DELAY + CLOCK_EDGE / 2 + INSERTION_GUESS - UI / 2
    levels = [(1.0 if b else -1.0) * a / 2 for b, a in zip(bits, amplitudes)]
    times, values = [0.0], [levels[0]]
    for n in range(1, len(bits)):
        if levels[n] != values[-1]:
            edge = start + n * period
            times += [edge - DATA_EDGE / 2, edge + DATA_EDGE / 2]
            values += [values[-1], levels[n]]
    times.append(start + len(bits) * period + 1e-9)
    values.append(values[-1])
    p, n = positive, negative
    return (f"V{p} {p}s 0 {_pwl(times, [vcm + v for v in values])}\n"
            f"V{n} {n}s 0 {_pwl(times, [vcm - v for v in values])}\n"
            f"R{p} {p}s {p} {{{dacstep.SOURCE_OHMS}*res_scale}}\n"
            f"R{n} {n}s {n} {{{dacstep.SOURCE_OHMS}*res_scale}}\n"
            f"C{p} {p} 0 {dacstep.SOURCE_FARADS:.4g}\nC{n} {n} 0 {dacstep.SOURCE_FARADS:.4g}\n")


def _arrival_input(bits, amplitudes, vcm, edge_bits=None, edge_amplitudes=None):
    """The slicer input, each bit centred on its sampling clock edge.

    At the data's own crossings an edge sample is metastable by design, and a decision's timing
    is only judged from 20 mV up, as for the data slicers. So the edge slicer gets its own
    input, edge_bits[m] held over the two UI around the edge between bits 2m and 2m + 1.
    """
    text = _nrz_input("sp", "sn", bits, amplitudes, vcm, UI)
    if edge_bits is not None:
        text += _nrz_input("sep", "sen", edge_bits, edge_amplitudes, vcm, 2 * UI)
    return text


def arrival_pattern(count):
    """PRBS7 bits, each at the small or the large input by a second PRBS7 phase."""
    bits = prbs7(count)
    amplitudes = np.where(prbs7(count + 40)[40:] == 1, SMALL_INPUT, LARGE_INPUT)
    return bits, amplitudes


def edge_pattern(count):
    """Edge samples from two further PRBS7 phases, for bits and amplitudes."""
    bits = prbs7(count + 20)[20:]
    amplitudes = np.where(prbs7(count + 70)[70:] == 1, SMALL_INPUT, LARGE_INPUT)
    return bits, amplitudes


def stage_margin(arrivals, windows, vdd, start, stage, shift=0.0):
    """Worst setup and hold margin of one stage, with its data edges moved later by shift."""
    t = arrivals["time"]
    setup, hold = np.inf, np.inf
    for net, clock in STAGES[stage].items():
        table = {}
        for clock_dir, latch in CLOSING[(stage, clock)].items():
            for data_dir in ("rise", "fall"):
                table[(clock_dir, data_dir)] = (0.0 if latch is None
                                                else windows[latch][data_dir])
        times, dirs = edges(t, arrivals[net], vdd)
        found = stage_margins((times + shift, dirs), edges(t, arrivals[clock], vdd), table, start)
        if found is None:
            raise measure.MeasurementError(f"{net} has no transition between two capturing "
                                           f"edges of {clock}")
        setup, hold = min(setup, found[0]), min(hold, found[1])
    if not np.isfinite(setup):
        raise measure.MeasurementError(f"no data transition of {stage} between two capturing edges")
    return setup, hold


def margins(arrivals, windows, vdd, start):
    """Worst setup and hold margin of each stage, in seconds."""
    return {stage: stage_margin(arrivals, windows, vdd, start, stage) for stage in STAGES}


def spacing_margins(arrivals, windows, vdd, start, allowance=SPACING_ALLOWANCE):
    """Worst setup and hold of the hand-off into the ck domain with the edge clock moved by
    the interpolators' spacing allowance either way."""
    found = [stage_margin(arrivals, windows, vdd, start, CROSSING, shift)
             for shift in (-allowance, allowance)]
    return min(f[0] for f in found), min(f[1] for f in found)


def edge_spacing(arrivals, vdd, start):
    """Mean delay from each rise of ck at the slicers to the next rise of cke."""
    t = arrivals["time"]
    ck = measure.crossings(t, arrivals["ck"], vdd / 2, rising=True)
    cke = measure.crossings(t, arrivals["cke"], vdd / 2, rising=True)
    gaps = [cke[cke > c][0] - c for c in ck[ck > start] if np.any(cke > c)]
    if not gaps:
        raise measure.MeasurementError("no rise of cke follows a rise of ck")
    return float(np.mean(gaps))


def supply_current(t, current, clock, vdd, start):
    """Mean current drawn from a supply over the whole periods of clock after start.

    current is the source's branch current, negative while the supply delivers.
    """
    rises = measure.crossings(t, clock, vdd / 2, rising=True)
    rises = rises[rises > start]
    if len(rises) < 2:
        raise measure.MeasurementError("fewer than two clock periods to average the current over")
    inside = (t >= rises[0]) & (t <= rises[-1])
    if np.count_nonzero(inside) < 10:
        raise measure.MeasurementError("too few samples of the supply current")
    return -float(np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def edge_slots(arrivals, vdd, start, bits, edge_bits):
    """Data words and edge bits as the logic captures them, checked against the sent patterns.

    The data words are aligned on the sent bits at the even start with the fewest errors.
    Then e[k] of a word must hold the edge sample between that word's d[2k] and d[2k + 1].
    Returns (data bit errors, edge bit errors), a level away from both rails counting as one.
    """
    t = arrivals["time"]
    clock = arrivals[LOGIC_CLOCK]
    _, words = measure.sample_words(t, [arrivals[f"d{i}"] for i in range(8)], clock, vdd, start)
    _, edge_words = measure.sample_words(t, [arrivals[f"e{k}"] for k in range(4)], clock, vdd,
                                         start)
    best = None
    for first in range(0, len(bits) - 8 + 1, 2):
        count = min(len(words), (len(bits) - first) // 8)
        sent = np.asarray(bits[first:first + 8 * count]).reshape(count, 8)
        wrong = int(np.count_nonzero(words[:count] != sent))
        if best is None or wrong < best[1]:
            best = (first, wrong, count)
    if best is None or best[2] < 2:
        raise measure.MeasurementError("fewer than two captured words lie inside the pattern")
    first, wrong, count = best
    sent_edges = np.asarray(edge_bits[first // 2:first // 2 + 4 * count])
    if len(sent_edges) < 4 * count:
        raise measure.MeasurementError("the edge pattern is shorter than the data pattern")
    edge_wrong = int(np.count_nonzero(edge_words[:count] != sent_edges.reshape(count, 4)))
    return wrong, edge_wrong


# Loop slack of the unrolled tap

# Each phase's slicer outputs, the clock that fires them, and the other phase's select latch
# output that steers the latch they feed
LOOP = {
    "even": ("ck", ("pe_p", "pe_n", "me_p", "me_n"), ("qo", "qob"), "ckb"),
    "odd": ("ckb", ("po_p", "po_n", "mo_p", "mo_n"), ("qe", "qeb"), "ck"),
}
LOOP_NETS = sorted({n for clock, outs, sel, other in LOOP.values() for n in (*outs, *sel)}
                   - set(DATA))

# At half supply both select pairs conduct alike and the latch is not steered. We count a sel
# half as settled at 80 % of the way to its new rail, where the winning select device has most
# of its drive and the losing one passes little current.
SEL_SETTLED = 0.8


def sel_settled(t, sel, selb, begin, end, vdd):
    """When a complementary sel pair that changed in [begin, end) last crossed its settling
    level, the rising half upwards through SEL_SETTLED * vdd and the falling half downwards
    through (1 - SEL_SETTLED) * vdd. Returns None when the pair did not change.
    """
    inside = (t >= begin) & (t < end)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError("no samples of sel inside its window")
    before = [level_at(t, v, begin, vdd) for v in (sel, selb)]
    after = [level_at(t, v, end, vdd) for v in (sel, selb)]
    if before[0] == before[1] or after[0] == after[1]:
        raise measure.MeasurementError(f"sel and selb are not complementary near "
                                       f"{begin * 1e12:.1f} ps")
    if before[0] == after[0]:
        return None
    settled = []
    for v, rising in ((sel, after[0] == 1), (selb, after[1] == 1)):
        level = SEL_SETTLED * vdd if rising else (1 - SEL_SETTLED) * vdd
        final = np.interp(end, t, v)
        if (final <= level) if rising else (final >= level):
            raise measure.MeasurementError(f"sel never settled in the window from "
                                           f"{begin * 1e12:.1f} ps")
        found = measure.crossings(t[inside], v[inside], level, rising=rising)
        if len(found) == 0:
            raise measure.MeasurementError(f"sel changed without a crossing near "
                                           f"{begin * 1e12:.1f} ps")
        settled.append(found[-1])
    return max(settled)


def decision_arrival(t, outputs, clock_rise, ui, vdd):
    """The first of a phase's slicer outputs to rise through vdd/2 within a UI of its clock's
    rising edge. Every output must be in reset (low) at the edge."""
    if any(level_at(t, v, clock_rise, vdd) for v in outputs):
        raise measure.MeasurementError(f"a slicer output was high at its clock edge, "
                                       f"{clock_rise * 1e12:.1f} ps")
    inside = (t >= clock_rise) & (t < clock_rise + ui)
    first = np.inf
    for v in outputs:
        found = measure.crossings(t[inside], v[inside], vdd / 2, rising=True)
        if len(found):
            first = min(first, found[0])
    if not np.isfinite(first):
        raise measure.MeasurementError(f"no slicer decided after the clock edge at "
                                       f"{clock_rise * 1e12:.1f} ps")
    return first


def loop_slack(arrivals, vdd, start, ui=UI):
    """The unrolled tap's loop slack of each phase, in seconds.

    For each rising edge of a phase's clock after start, the decision arrives at that phase's
    select latch when the first of its four slicer outputs rises through vdd/2. Its sel comes
    from the other phase's select latch, which evaluates on the other clock's rising edge just
    before. If sel changed between that edge and the other clock's next rising edge, the
    evaluation's slack is the arrival time less the time sel settled (see sel_settled), and
    negative when sel settles late. Evaluations with a steady sel are not judged. Returns
    {"even": worst, "odd": worst}.
    """
    t = arrivals["time"]
    missing = [n for c, outs, sel, other in LOOP.values() for n in (c, other, *outs, *sel)
               if n not in arrivals]
    if missing:
        raise measure.MeasurementError(f"the arrivals run lacks {', '.join(sorted(set(missing)))}")

    # garbled waveforms fail here
    for net in {n for c, outs, sel, other in LOOP.values() for n in (c, other, *outs, *sel)}:
        measure.crossings(t, arrivals[net], vdd / 2)

    result = {}
    for phase, (clock, outputs, sel, other) in LOOP.items():
        rises = measure.crossings(t, arrivals[clock], vdd / 2, rising=True)
        other_rises = measure.crossings(t, arrivals[other], vdd / 2, rising=True)
        worst = np.inf
        for rise in rises[rises > start]:
            earlier = other_rises[other_rises < rise]
            later = other_rises[other_rises > rise]
            if len(earlier) == 0 or len(later) == 0 or rise + ui > t[-1]:
                continue
            settled = sel_settled(t, arrivals[sel[0]], arrivals[sel[1]], earlier[-1], later[0], vdd)
            arrival = decision_arrival(t, [arrivals[n] for n in outputs], rise, ui, vdd)
            if settled is not None:
                worst = min(worst, arrival - settled)
        if not np.isfinite(worst):
            raise measure.MeasurementError(f"no {phase} evaluation had a sel that changed")
        result[phase] = worst
    return result


def loop_figures(arrivals, vdd, start):
    slack = loop_slack(arrivals, vdd, start)
    return {"loop_slack_ps": min(slack.values()) * 1e12,
            "loop_slack_even_ps": slack["even"] * 1e12,
            "loop_slack_odd_ps": slack["odd"] * 1e12}


def run(corner, cells, folder, steps=SEARCH_STEPS, spacing=EDGE_SPACING):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    body, params, codes = back_end((ROOT / "circuits" / "rx_slice.sp").read_text(),
                                   edge_input=True)
    vdd = corner.vdd

    # arrivals through the real blocks, at the front end's own common mode
    vcm = dacstep.front_end_common_mode(corner.header, folder / "common_mode",
                                        split_cells(cells, folder / "cells"))
    bits, amplitudes = arrival_pattern(ARRIVAL_UI)
    edge_bits, edge_amplitudes = edge_pattern(ARRIVAL_UI // 2)
    stop = CLOCK_DELAY + ARRIVAL_UI * UI
    stimulus = _arrival_input(bits, amplitudes, vcm, edge_bits, edge_amplitudes)
    vectors = CLOCKS + [LOGIC_CLOCK] + DATA + LOOP_NETS
    deck = _deck(corner, cells, body, params, codes, stimulus, stop, vectors,
                 "timing arrivals", spacing)
    spice.run_either_solver(deck, folder / "arrivals", "arrivals")
    arrivals = spice.read_wrdata(folder / "arrivals" / "wave.txt", vectors, until=stop)
    loop = loop_figures(arrivals, vdd, START)

    # one period of every clock after the divider settled, replayed for the window runs
    t = arrivals["time"]
    ck2_rises = edges(t, arrivals["ck2"], vdd)
    ck2_rises = ck2_rises[0][(ck2_rises[1] == 1) & (ck2_rises[0] > START)]
    period = 8 * UI
    if len(ck2_rises) == 0 or ck2_rises[0] + period > t[-1]:
        raise measure.MeasurementError("ck2 did not settle into a whole period inside the run")
    begin = quiet_point([edges(t, arrivals[c], vdd)[0] for c in CLOCKS], ck2_rises[0], UI)
    clocks = {c: replay(t, arrivals[c], begin, period, WINDOW_LENGTH) for c in CLOCKS}

    windows = search_windows(corner, cells, folder, clocks, steps)
    found = margins(arrivals, windows, vdd, START)
    moved = spacing_margins(arrivals, windows, vdd, START)
    figures = {}
    for stage, (setup, hold) in found.items():
        figures[f"{stage}_setup_ps"] = setup * 1e12
        figures[f"{stage}_hold_ps"] = hold * 1e12
    figures["edge_spacing_allowance_setup_ps"] = moved[0] * 1e12
    figures["edge_spacing_allowance_hold_ps"] = moved[1] * 1e12
    edge = min(min(min(found[s]) for s in EDGE_STAGES), min(moved))
    figures["margin_ps"] = min(min(min(v) for v in found.values()), edge) * 1e12
    figures["edge_margin_ps"] = edge * 1e12
    figures["edge_spacing_ps"] = edge_spacing(arrivals, vdd, START) * 1e12
    figures["word_errors"], figures["edge_slot_errors"] = edge_slots(arrivals, vdd, START, bits,
                                                                     edge_bits)
    figures.update(loop)
    for latch, table in windows.items():
        for direction, offset in table.items():
            figures[f"{latch.replace('.', '_')}_{direction}_offset_ps"] = offset * 1e12
    return figures


# Supply current of the edge path

def edge_current(corner, cells, folder, spacing=EDGE_SPACING, words=CURRENT_WORDS):
    """The back end's supply current with and without the edge path, from two short runs of
    the arrivals' stimulus, each averaged over the same whole words after START.

    Returns figures in uA and uW. The difference holds the edge path's blocks and the extra
    clock load that its demux puts on the divider.
    """
    folder = Path(folder).resolve()
    text = (ROOT / "circuits" / "rx_slice.sp").read_text()
    vcm = dacstep.front_end_common_mode(corner.header, folder / "common_mode",
                                        split_cells(cells, folder / "cells"))
    bits, amplitudes = arrival_pattern(ARRIVAL_UI)
    edge_bits, edge_amplitudes = edge_pattern(ARRIVAL_UI // 2)
    stimulus = _arrival_input(bits, amplitudes, vcm, edge_bits, edge_amplitudes)
    stop = START + (words + 1) * 8 * UI
    vectors = ["ck2", "i(vdd)"]
    found = {}
    for name, dropped in (("with", ()), ("without", EDGE_PATH)):
        body, params, codes = back_end(text, dropped=dropped, edge_input=not dropped)
        deck = _deck(corner, cells, body, params, codes, stimulus, stop, vectors,
                     f"back end supply current, {name} the edge path", spacing)
        spice.run_either_solver(deck, folder / name, "current")
        wave = spice.read_wrdata(folder / name / "wave.txt", vectors, until=stop)
        found[name] = supply_current(wave["time"], wave["i(vdd)"], wave["ck2"], corner.vdd, START)
    added = found["with"] - found["without"]
    return {"back_end_current_ua": found["with"] * 1e6,
            "edge_path_current_ua": added * 1e6,
            "edge_path_power_uw": added * corner.vdd * 1e6}


# Command line

def main(argv=None):
    def options(parser):
        parser.add_argument("--edge-spacing-ps", type=float, default=EDGE_SPACING * 1e12,
                            help="delay of the edge clock buffer's input after the data's")
        parser.add_argument("--edge-current", action="store_true",
                            help="only the edge path's supply current, from two short runs")

    def figures_of(corner, folder, args, overrides):
        spacing = args.edge_spacing_ps * 1e-12
        if args.edge_current:
            return edge_current(corner, cells_netlist(), folder, spacing)
        return run(corner, cells_netlist(), folder, spacing=spacing)

    return bench_main("timing", figures_of, argv, __doc__, options,
                      errors=(measure.MeasurementError,))
