"""Slicer apertures: when a ramp through a slicer's threshold flips its decision."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from moori import dacstep, decode, measure, spice

SLOPE = 6.7e9                   # V/s at the slicer pins, 6.7 mV/ps
SWING = 0.12                    # each ramp runs from this far below the threshold to as far above
PERIOD = 125e-12
CLOCK_EDGE = 12e-12
FIRST_EDGE = 40e-12
WARMUP = 1                      # periods before the first trial
IREF = 20e-6

# Where the search looks first, in seconds after the clock's rising mid-rail crossing. A
# direction whose flip lies outside moves a window width on, and the ramps stay clear of the
# period before and after up to about 30 ps either side.
WINDOW = (-2e-12, 16e-12)
FIRST_TRIALS = 4                # a direction's trials in the first round, ends included
TRIALS = 3                      # a direction's trials in each later round, inside the bracket
ROUNDS = 5
AIM = 0.5e-12                   # bracket width that a round's trials aim at
RESOLUTION = 0.6e-12            # widest bracket taken as closed, since trials land a little off
FUZZ = 0.3e-12                  # a pair of votes swapped by less than this is taken as a tie

# First guesses of the clock buffer's delay and of the pins' lag behind the ramp source. Each
# later round takes both from the run before.
DELAY_GUESS = 20e-12
LAG_GUESS = 5e-12

# The ramp's zero is read off a straight line fitted to the pins within this of the threshold,
# so kickback at the clock edge does not add crossings.
FIT_SPAN = 0.06

CEILING = 2e-12
READ_BEFORE_FALL = 3e-12
RESET_BEFORE_RISE = 5e-12

# ctle_stage2's output: its load resistor and its drain capacitance at 8 GHz
SOURCE_OHMS = dacstep.SOURCE_OHMS
SOURCE_FARADS = dacstep.SOURCE_FARADS

ROLES = ("edge", "data")


class ApertureError(measure.MeasurementError):
    """A trial that is missing, garbled, or a search that did not close."""


@dataclass
class Slicer:
    """One slicer under test: the edge slicer on cke or a data slicer on ck."""
    role: str
    code: int
    dvt: tuple
    threshold_v: float

    def __post_init__(self):
        if self.role not in ROLES:
            raise ValueError(f"slicer role {self.role!r} is not one of {', '.join(ROLES)}")
        decode.dac_lines(self.code)
        if not np.isfinite(self.threshold_v) or abs(self.threshold_v) > SWING:
            raise ValueError(f"threshold {self.threshold_v!r} V is not within the ramp's swing")


# Decks

def dac_ports(cells):
    """offset_dac's ports, in order, from the cells' netlist."""
    for line in spice.logical_lines(cells):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "offset_dac":
            return [w for w in words[2:] if "=" not in w]
    raise spice.SimulationError("the cells hold no offset_dac")


def dac_levels(ports, code):
    """Level (0 or 1) of each unit enable of offset_dac for a code, from the decode that
    rx_logic drives."""
    controls = [p for p in ports if p not in ("vbdac", "dacp", "dacn", "vdd", "vss")]
    lines = decode.dac_lines(code)
    unknown = [p for p in controls if p not in lines]
    if unknown:
        raise spice.SimulationError(f"offset_dac ports {', '.join(unknown)} have no decode")
    return {p: lines[p] for p in controls}


def _wires(nets):
    return "".join(f"Cw_{n} {n} 0 {{wire_ff*cap_scale*1f}}\n" for n in nets)


def _dac(prefix, ports, code, dacp, dacn):
    levels = dac_levels(ports, code)
    lines, pins = [], []
    for port in ports:
        if port in levels:
            net = f"{prefix}{port}"
            lines.append(f"V{net} {net} 0 {{{'vdd' if levels[port] else '0'}}}")
            pins.append(net)
        else:
            pins.append({"vbdac": f"{prefix}vbdac", "dacp": dacp, "dacn": dacn,
                         "vdd": "vdd", "vss": "0"}[port])
    return "\n".join(lines) + f"\nX{prefix}dac {' '.join(pins)} offset_dac\n"


def _load(prefix, slicer):
    """The clock buffer and everything that its clocks drive in rx_slice, the slicer under
    test with its DAC. The demux trees hang on the divider's outputs, so they stay out."""
    p = prefix
    dvt = f"dvt_p={slicer.dvt[0]:.6g} dvt_n={slicer.dvt[1]:.6g}"
    if slicer.role == "edge":
        text = (f"X{p}clk {p}ckp {p}ckn {p}ck {p}ckb vdd 0 clock_buffer\n"
                f"X{p}s {p}sp {p}sn {p}ck {p}op {p}on {p}ip {p}in vdd 0 slicer {dvt}\n"
                f"X{p}el {p}op {p}on {p}ck {p}q vdd 0 edge_latch\n"
                f"X{p}rt {p}q {p}ck {p}ckb {p}r vdd 0 retimer\n")
        nets = ["ckp", "ckn", "ck", "ckb", "op", "on", "ip", "in", "q", "r", "sp", "sn"]
    else:
        text = (f"X{p}clk {p}ckp {p}ckn {p}ck {p}ckb vdd 0 clock_buffer\n"
                f"X{p}s {p}sp {p}sn {p}ck {p}op {p}on {p}ip {p}in vdd 0 slicer {dvt}\n"
                f"X{p}sme {p}sp {p}sn {p}ck {p}mep {p}men {p}imep {p}imen vdd 0 slicer\n"
                f"X{p}spo {p}sp {p}sn {p}ckb {p}pop {p}pon {p}ipop {p}ipon vdd 0 slicer\n"
                f"X{p}smo {p}sp {p}sn {p}ckb {p}mop {p}mon {p}imop {p}imon vdd 0 slicer\n"
                f"X{p}sle {p}op {p}on {p}mep {p}men {p}qo {p}qob {p}ck {p}qe {p}qeb vdd 0 "
                "select_latch\n"
                f"X{p}slo {p}pop {p}pon {p}mop {p}mon {p}qe {p}qeb {p}ckb {p}qo {p}qob vdd 0 "
                "select_latch\n"
                f"X{p}rte {p}qe {p}ck {p}ckb {p}re vdd 0 retimer\n"
                f"X{p}rto {p}qo {p}ckb {p}ck {p}ro vdd 0 retimer\n"
                f"X{p}div {p}ck {p}ckb rstb {p}ck4e {p}ck4eb {p}ck4o {p}ck4ob {p}ck2 {p}ck2b "
                f"{p}ck2l vdd 0 clock_divider\n")
        nets = ["ckp", "ckn", "ck", "ckb", "op", "on", "ip", "in", "mep", "men", "pop", "pon",
                "mop", "mon", "imep", "imen", "ipop", "ipon", "imop", "imon", "qe", "qeb", "qo",
                "qob", "re", "ro", "ck4e", "ck4eb", "ck4o", "ck4ob", "ck2", "ck2b", "ck2l", "sp",
                "sn"]
    return text + _wires([p + n for n in nets + ["vbdac", "iref"]])


def source_mid(period_index):
    """Mid-rail crossing of the clock source's rising edge in a period."""
    return FIRST_EDGE + period_index * PERIOD


def ramp_points(trials, threshold_v, delay, lag):
    """PWL points (s, V) of the differential input for trials [(direction, delta)].

    Trial k sits in period WARMUP + k, and its ramp passes the threshold delta after the
    clock's expected mid-rail crossing at the pins. Directions must alternate, each ramp
    starting where the one before ended.
    """
    if not trials:
        raise ValueError("no trial to run")
    half = SWING / SLOPE
    level = -trials[0][0] * SWING
    times, values = [0.0], [threshold_v + level]
    for k, (direction, delta) in enumerate(trials):
        if direction not in (1, -1):
            raise ValueError(f"ramp direction {direction!r} is not +1 or -1")
        if direction * level > 0:
            raise ValueError("ramp directions must alternate")
        zero = source_mid(WARMUP + k) + delay + delta - lag
        if zero - half <= times[-1]:
            raise ValueError(f"trial {k}'s ramp at {delta * 1e12:.2f} ps overlaps the one before")
        times += [zero - half, zero + half]
        values += [threshold_v + level, threshold_v - level]
        level = -level
    return times, values


def deck(header, cells, slicers, plans, estimates, common_mode):
    """One transient with an independent circuit for each slicer, each running its trials.

    plans maps a role to its trials [(direction, delta)], estimates a role to (clock delay,
    pin lag). Returns the deck and its stop time.
    """
    ports = dac_ports(cells)
    periods = max(len(plans[s.role]) for s in slicers)
    stop = source_mid(WARMUP + periods - 1) + PERIOD * 0.75
    width = PERIOD / 2 - CLOCK_EDGE
    start = FIRST_EDGE - CLOCK_EDGE / 2
    lines = [header.rstrip(), cells, "Vdd vdd 0 {vdd}", "Vrstb rstb 0 0",
             f".param vcm={common_mode}"]
    vectors, names = [], []
    for slicer in slicers:
        p = f"{slicer.role[0]}_"
        delay, lag = estimates[slicer.role]
        times, values = ramp_points(plans[slicer.role], slicer.threshold_v, delay, lag)
        pwl_p = " ".join(f"{t:.5e} {v / 2:.6f}" for t, v in zip(times, values))
        pwl_n = " ".join(f"{t:.5e} {-v / 2:.6f}" for t, v in zip(times, values))
        lines += [f"* {slicer.role} slicer at code {slicer.code}",
                  f"Iref{p} vdd {p}iref {IREF}",
                  f"X{p}bias {p}iref {p}vbn1 {p}vbn2 {p}vbdac vdd 0 bias_gen",
                  f"V{p}ckp {p}ckps 0 PULSE(0 {{vdd}} {start:.5e} {CLOCK_EDGE:.5e} "
                  f"{CLOCK_EDGE:.5e} {width:.5e} {PERIOD:.5e})",
                  f"V{p}ckn {p}ckns 0 PULSE({{vdd}} 0 {start:.5e} {CLOCK_EDGE:.5e} "
                  f"{CLOCK_EDGE:.5e} {width:.5e} {PERIOD:.5e})",
                  f"R{p}ckp {p}ckps {p}ckp 50", f"R{p}ckn {p}ckns {p}ckn 50",
                  f"V{p}rp {p}rps {p}cm PWL({pwl_p})", f"V{p}rn {p}rns {p}cm PWL({pwl_n})",
                  f"V{p}cm {p}cm 0 {{vcm}}",
                  f"R{p}sp {p}rps {p}sp {{{SOURCE_OHMS}*res_scale}}",
                  f"R{p}sn {p}rns {p}sn {{{SOURCE_OHMS}*res_scale}}",
                  f"C{p}sp {p}sp 0 {SOURCE_FARADS:.4g}", f"C{p}sn {p}sn 0 {SOURCE_FARADS:.4g}",
                  _load(p, slicer).rstrip(),
                  _dac(p, ports, slicer.code, f"{p}ip", f"{p}in").rstrip()]
        vectors += [f"v({p}ck)", f"v({p}sp,{p}sn)", f"v({p}rps,{p}rns)", f"v({p}op)",
                    f"v({p}on)"]
        names += [f"{slicer.role}_{n}" for n in ("clock", "input", "source", "outp", "outn")]
    nodes = [f"v({n})" for v in vectors for n in v[2:-1].split(",")]
    # A 2 ps ceiling took a third off the CPU against 1 ps. The file then holds the
    # simulator's own time points, which the reading interpolates.
    lines += [".options klu", f".save {' '.join(dict.fromkeys(nodes))}",
              f".tran 1p {stop:.5e} 0 {CEILING:.3g}", ".control", "set wr_singlescale", "run",
              f"wrdata wave.txt {' '.join(vectors)}", f"echo {spice.DONE_MARK}", ".endc", ".end",
              ""]
    return "\n".join(lines), stop, names


# Reading a run

def _line_zero(t, v, level, centre, span=FIT_SPAN):
    """Time and slope of a straight line fitted where v lies within span of level, in the
    stretch about centre that holds the ramp."""
    near = (t > centre - SWING / SLOPE - 15e-12) & (t < centre + SWING / SLOPE + 15e-12)
    keep = near & (np.abs(v - level) < span)
    if np.count_nonzero(keep) < 4:
        raise ApertureError(f"the input does not pass the threshold near {centre * 1e12:.1f} ps")
    slope, offset = np.polyfit(t[keep], v[keep] - level, 1)
    if slope == 0:
        raise ApertureError(f"the input stands still near {centre * 1e12:.1f} ps")
    return float(-offset / slope), float(slope)


def read_trials(t, clock, pins, source, outp, outn, trials, threshold_v, vdd, delay, lag):
    """Each trial's (direction, delta, decision) from one circuit's waveforms, the clock delay
    and pin lag that the run showed, and the input's slope at each trial (V/s).

    delta is the time from the clock's rising mid-rail crossing at the slicer to the input's
    pass through the threshold at its pins. A decision is +1 for outp high, -1 for outn high,
    and 0 for a slicer still undecided 3 ps before its clock falls.
    """
    t, clock = measure._check_wave(t, clock, "clock")
    for wave, name in ((pins, "input"), (source, "source"), (outp, "outp"), (outn, "outn")):
        measure._check_wave(t, wave, name)
    rises = measure.crossings(t, clock, vdd / 2, rising=True)
    falls = measure.crossings(t, clock, vdd / 2, rising=False)
    out, delays, lags, slopes = [], [], [], []
    for k, (direction, planned) in enumerate(trials):
        mid = source_mid(WARMUP + k)
        rise = rises[(rises > mid) & (rises < mid + PERIOD / 2)]
        if len(rise) != 1:
            raise ApertureError(f"trial {k}: the clock rises {len(rise)} times after its source")
        rise = float(rise[0])
        fall = falls[(falls > rise) & (falls < rise + PERIOD)]
        if len(fall) == 0:
            raise ApertureError(f"trial {k}: the clock does not fall after its rise")
        expected = mid + delay + planned
        zero, slope = _line_zero(t, pins, threshold_v, expected)
        source_zero, _ = _line_zero(t, source, threshold_v, expected - lag)
        if np.sign(slope) != direction:
            raise ApertureError(f"trial {k}: the input moves against its ramp's direction")

        before = rise - RESET_BEFORE_RISE
        low = 0.2 * vdd
        if np.interp(before, t, outp) > low or np.interp(before, t, outn) > low:
            raise ApertureError(f"trial {k}: the slicer's outputs are not reset before its clock")
        read = float(fall[0]) - READ_BEFORE_FALL
        high_p, high_n = np.interp(read, t, outp) > vdd / 2, np.interp(read, t, outn) > vdd / 2
        if high_p and high_n:
            raise ApertureError(f"trial {k}: both outputs of the slicer are high")
        out.append((direction, zero - rise, 1 if high_p else -1 if high_n else 0))
        delays.append(rise - mid)
        lags.append(zero - source_zero)
        slopes.append(abs(slope))
    return out, float(np.mean(delays)), float(np.mean(lags)), slopes


# The search

def votes(results):
    """(delta, vote) of each trial: +1 when the slicer read the ramp's end, so the ramp passed
    its threshold before the aperture, -1 when it read the start, 0 when undecided."""
    return [(delta, direction * decision) for direction, delta, decision in results]


def bracket(pairs):
    """(early, late) limits of the flip from (delta, vote) pairs, or the side it lies beyond.

    Returns ("inside", low, high), ("later", None, None) when every vote read the ramp's end,
    or ("earlier", None, None) when every vote read its start.
    """
    if not pairs:
        raise ApertureError("no trial to judge")
    early = [d for d, v in pairs if v > 0]
    late = [d for d, v in pairs if v < 0]
    undecided = [d for d, v in pairs if v == 0]
    if not late and not undecided:
        return "later", None, None
    if not early and not undecided:
        return "earlier", None, None
    low = max(early) if early else -np.inf
    high = min(late) if late else np.inf
    if low > high + FUZZ:
        raise ApertureError(f"the decisions do not flip once: read the ramp's end at "
                            f"{low * 1e12:.2f} ps and its start at {high * 1e12:.2f} ps")

    # A slicer still undecided at the read saw next to nothing at its aperture
    if undecided:
        if min(undecided) < low - FUZZ or max(undecided) > high + FUZZ:
            raise ApertureError("the decisions do not flip once: an undecided trial lies "
                                "beyond a decided one")
        return "inside", min(undecided), max(undecided)
    return "inside", min(low, high), max(low, high)


def next_trials(state):
    """Trials of one direction for the next round from its search state. A bracket gets no
    more trials than it needs to close within the resolution."""
    if state["bracket"] is None:
        low, high = state["window"]
        return list(np.linspace(low, high, FIRST_TRIALS))
    low, high = state["bracket"]
    count = min(TRIALS, max(int(np.ceil((high - low) / AIM - 1e-9)) - 1, 1))
    return list(np.linspace(low, high, count + 2)[1:-1])


def search(simulate, roles, rounds=ROUNDS, window=WINDOW):
    """Flip times of every role in both directions, all searched side by side.

    simulate(plans) takes {role: [(direction, delta)]} and returns {role: [(direction, delta,
    decision)]}, the deltas as they came out. A direction whose first window holds no flip moves
    a window width on from its furthest trial towards the flip. Returns {role: {"rising": s,
    "falling": s, "rounds": n}}.
    """
    width = window[1] - window[0]
    states = {(r, d): {"window": window, "bracket": None, "pairs": []}
              for r in roles for d in (1, -1)}
    for number in range(1, rounds + 1):
        plans = {}
        for role in roles:
            columns = []
            for direction in (1, -1):
                columns.append([(direction, d) for d in next_trials(states[role, direction])])
            size = max(len(c) for c in columns)
            plans[role] = []
            for k in range(size):
                for column in columns:
                    plans[role].append(column[min(k, len(column) - 1)])
        results = simulate(plans)
        for role in roles:
            if len(results.get(role, ())) != len(plans[role]):
                raise ApertureError(f"{role}: {len(results.get(role, ()))} results for "
                                    f"{len(plans[role])} trials")
            for direction in (1, -1):
                state = states[role, direction]
                state["pairs"] += votes([r for r in results[role] if r[0] == direction])
                where, low, high = bracket(state["pairs"])
                if where == "inside":
                    state["bracket"] = (low, high)
                elif state["bracket"] is None:
                    tried = [d for d, _ in state["pairs"]]
                    state["window"] = ((max(tried), max(tried) + width) if where == "later"
                                       else (min(tried) - width, min(tried)))
                    state["pairs"] = []
                else:
                    raise ApertureError(f"{role}: a later round lost the flip")
        if all(s["bracket"] is not None and s["bracket"][1] - s["bracket"][0] <= RESOLUTION
               for s in states.values()):
            out = {}
            for role in roles:
                rising, falling = (0.5 * sum(states[role, d]["bracket"]) for d in (1, -1))
                out[role] = {"rising": rising, "falling": falling, "rounds": number}
            return out
    open_ones = [f"{r} {'rising' if d > 0 else 'falling'}" for (r, d), s in states.items()
                 if s["bracket"] is None or s["bracket"][1] - s["bracket"][0] > RESOLUTION]
    raise ApertureError(f"after {rounds} rounds the flip of {', '.join(open_ones)} is not "
                        f"within {RESOLUTION * 1e12:.2f} ps")


def aperture(flips):
    """The aperture and the two directions' spread (s) from one role's flips.

    A threshold error moves the rising flip one way and the falling flip the other by the
    same time, so their mean is the aperture alone.
    """
    return 0.5 * (flips["rising"] + flips["falling"]), flips["falling"] - flips["rising"]


def measure_apertures(header, cells, folder, slicers, common_mode, vdd):
    """Aperture (s) of each slicer by searching its flip on transistors, with the figures
    of the runs: {role: {"aperture_s", "spread_s", "slope", "rounds"}} and the run count."""
    folder = Path(folder)
    roles = [s.role for s in slicers]
    if len(set(roles)) != len(roles):
        raise ValueError("one slicer a role")
    estimates = {r: (DELAY_GUESS, LAG_GUESS) for r in roles}
    slopes = {r: [] for r in roles}
    runs = []

    def simulate(plans):
        name = f"aperture_{len(runs)}"
        try:
            text, stop, names = deck(header, cells, slicers, plans, estimates, common_mode)
        except ValueError as exc:
            raise ApertureError(f"no deck for the trials: {exc}") from None
        spice.run(text, folder, name)
        runs.append(name)
        wave = spice.read_wrdata(folder / "wave.txt", names, until=stop)
        out = {}
        for slicer in slicers:
            r = slicer.role
            results, delay, lag, slope = read_trials(
                wave["time"], wave[f"{r}_clock"], wave[f"{r}_input"], wave[f"{r}_source"],
                wave[f"{r}_outp"], wave[f"{r}_outn"], plans[r], slicer.threshold_v, vdd,
                *estimates[r])
            estimates[r] = (delay, lag)
            slopes[r] += slope
            out[r] = results
        return out

    flips = search(simulate, roles)
    out = {}
    for r in roles:
        value, spread = aperture(flips[r])
        out[r] = {"aperture_s": value, "spread_s": spread, "rounds": flips[r]["rounds"],
                  "slope": float(np.median(slopes[r]))}
    return out, len(runs)

