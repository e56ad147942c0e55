"""Slicer threshold against offset DAC code, found by bisection on short transients."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from moori import decode, spice

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 125e-12
FIRST_EDGE = 100e-12
CLOCK_EDGE = 12e-12
INPUT_EDGE = 20e-12
TX_COMMON_MODE = 0.45
SPAN = 0.3
RESOLUTION = 0.2e-3
POINTS = 9
MAX_ROUNDS = 8
FUZZ = 0.5e-3

# ctle_stage2 output: its load resistor and its drain capacitance at 8 GHz
SOURCE_OHMS = 295
SOURCE_FARADS = 12.6e-15

# Codes for an offset and a step, and the coarser brackets the model can live with. The step
# comes from the two outer codes over 63 codes, so a 2 mV bracket on each moves it by 0.03 mV
# a code at most.
OFFSET_CODES = (-32, 0, 31)
OFFSET_RESOLUTION = 0.8e-3
STEP_RESOLUTION = 2e-3

# Where the block runs look first. A positive delvtrand strengthens its device, so a slicer's
# offset lies close to dvt_n - dvt_p, and the outer codes sit about STEP_GUESS a code away from
# it. A guess window is as wide as one round of POINTS levels closes at the code's resolution.
# A round that finds no flip in it tries again over WIDER_SPAN around the guess, then over SPAN.
STEP_GUESS = 2.6e-3
WINDOW_MARGIN = 0.95
WIDER_SPAN = 24e-3

# Periods of the first level before the first tried one. The operating point has settled the
# DAC bias lines already, so one period is enough to put a real decision before every level.
WARMUP = 1

# Sample the outputs late in evaluation and just before the next edge
DECIDE_AFTER = 54e-12
RESET_BEFORE = 8e-12

STAND_IN = "stand-in diode, nmos_lvt nfin=1 at 2 uA"
BIAS_GEN = "bias_gen with 20 uA into iref"
SELECT_LATCH = "select_latch on the plus inputs, sel high"
SURROGATE = "surrogate inverter, nmos_rvt nfin=2 and pmos_rvt nfin=2"


class DecisionError(spice.SimulationError):
    """A slicer decision that is missing, garbled or out of the searched range."""


class NoFlip(DecisionError):
    """A first round whose lowest level is not read low or whose highest is not read high."""


def _ladder(levels):
    """PWL points that hold each level for one clock period and move during reset."""
    points = [f"0 {levels[0]:.6f}"]
    for k in range(1, len(levels)):
        start = FIRST_EDGE + (k - 1) * PERIOD + 0.55 * PERIOD
        points.append(f"{start:.5e} {levels[k - 1]:.6f}")
        points.append(f"{start + INPUT_EDGE:.5e} {levels[k]:.6f}")
    return " ".join(points)


def _smooth_ladder(levels):
    """The ladder as a B-source expression of tanh steps, which sets no breakpoints."""
    width = INPUT_EDGE / 2.2
    terms = [f"{levels[0]:.6f}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            middle = FIRST_EDGE + (k - 1) * PERIOD + 0.55 * PERIOD + INPUT_EDGE / 2
            terms.append(f"{levels[k] - levels[k - 1]:.9g}*(1+tanh((time-{middle:.5e})/"
                         f"{width:.4e}))/2")
    return " + ".join(terms)


def front_end_common_mode(header_text, folder, circuits=ROOT / "circuits"):
    """ctle_stage2's output common mode in volts, from an operating point of the front end."""
    circuits = Path(circuits).resolve()
    names = ("rx_term.sp", "ctle_stage1.sp", "ctle_stage2.sp", "bias_gen.sp")
    for name in names:
        if not (circuits / name).is_file():
            raise spice.SimulationError(f"{circuits / name} is missing")
    lines = [header_text.rstrip()] + [f".include {circuits / name}" for name in names]
    lines += ["Vdd vdd 0 {vdd}", "Iref vdd iref 20u", f"Vtx tx 0 {TX_COMMON_MODE}",
              "Rtxp tx padp 50", "Rtxn tx padn 50",
              "Xterm padp padn tp tn 0 vdd 0 rx_term", "Xbias iref vbn1 vbn2 vbdac vdd 0 bias_gen",
              "Xctle1 tp tn c1p c1n vbn1 vdd 0 ctle_stage1",
              "Xctle2 c1p c1n outp outn vbn2 vdd 0 ctle_stage2",
              ".control", "op", "let common_mode = (v(outp) + v(outn)) / 2", "print common_mode",
              f"echo {spice.DONE_MARK}", ".endc", ".end", ""]
    figures, _ = spice.run("\n".join(lines), folder, "common_mode")
    value = figures.get("common_mode")
    if value is None or not 0.2 < value < 1.0:
        raise spice.SimulationError(f"no usable common mode from the front end ({value})")
    return value


def deck(header_text, plan, circuits=ROOT / "circuits", common_mode=None, dvt=(0.0, 0.0),
         smooth=False, dvts=None):
    """One transient that tries every input level of every code, one level per clock period.

    plan is a list of (code, levels in volts). Each entry gets its own slicer, DAC and load on one
    shared bias, and the first level is held through the warm-up so that every tried level follows
    a real decision. With smooth, the levels move along tanh steps instead of PWL ramps. dvts
    gives each entry's slicer its own (dvt_p, dvt_n) in place of dvt.
    """
    if common_mode is None:
        raise ValueError("a slicer deck needs the input common mode")
    if dvts is None:
        dvts = [dvt] * len(plan)
    if len(dvts) != len(plan):
        raise ValueError(f"{len(dvts)} mismatch pairs for {len(plan)} entries")
    circuits = Path(circuits).resolve()
    for name in ("slicer.sp", "offset_dac.sp"):
        if not (circuits / name).is_file():
            raise spice.SimulationError(f"{circuits / name} is missing")
    bias_file = circuits / "bias_gen.sp"
    latch_file = circuits / "select_latch.sp"
    cycles = len(plan[0][1]) + WARMUP
    if any(len(levels) + WARMUP != cycles for _, levels in plan):
        raise ValueError("every code must try the same number of levels")

    lines = [header_text.rstrip(), f".include {circuits / 'slicer.sp'}",
             f".include {circuits / 'offset_dac.sp'}"]
    for extra in (bias_file, latch_file):
        if extra.is_file():
            lines.append(f".include {extra}")
    if bias_file.is_file():
        lines += ["Iref vdd iref 20u", "Xbias iref vbn1 vbn2 vbdac vdd 0 bias_gen"]
    else:
        lines += ["Iref vdd vbdac 2u", "Nref vbdac vbdac 0 0 nmos_lvt nfin=1"]
    lines += ["Vdd vdd 0 {vdd}",
              f"Vclk clks 0 pulse(0 {{vdd}} {FIRST_EDGE - CLOCK_EDGE / 2:.5e} {CLOCK_EDGE:.5e} "
              f"{CLOCK_EDGE:.5e} {PERIOD / 2 - CLOCK_EDGE:.5e} {PERIOD:.5e})"]

    for j, ((code, levels), (dvt_p, dvt_n)) in enumerate(zip(plan, dvts)):
        tried = [levels[0]] * WARMUP + list(levels)
        lines.append(f"* code {code}")
        positive = [common_mode + v / 2 for v in tried]
        negative = [common_mode - v / 2 for v in tried]
        if smooth:
            lines.append(f"Bp{j} srcp{j} 0 V = {_smooth_ladder(positive)}")
            lines.append(f"Bn{j} srcn{j} 0 V = {_smooth_ladder(negative)}")
        else:
            lines.append(f"Vp{j} srcp{j} 0 pwl({_ladder(positive)})")
            lines.append(f"Vn{j} srcn{j} 0 pwl({_ladder(negative)})")
        lines.append(f"Rp{j} srcp{j} inp{j} {{{SOURCE_OHMS}*res_scale}}")
        lines.append(f"Rn{j} srcn{j} inn{j} {{{SOURCE_OHMS}*res_scale}}")
        lines.append(f"Csp{j} inp{j} 0 {SOURCE_FARADS:.4g}")
        lines.append(f"Csn{j} inn{j} 0 {SOURCE_FARADS:.4g}")
        lines.append(f"Rclk{j} clks clk{j} 100")
        for name, level in decode.dac_lines(code).items():
            lines.append(f"V{name}_{j} {name}_{j} 0 {{{'vdd' if level else '0'}}}")
        dac_lines = " ".join(f"{name}_{j}" for name in decode.DAC_LINES)
        lines.append(f"Xs{j} inp{j} inn{j} clk{j} outp{j} outn{j} dacp{j} dacn{j} vdd 0 slicer "
                     f"dvt_p={dvt_p} dvt_n={dvt_n}")
        lines.append(f"Xd{j} {dac_lines} vbdac dacp{j} dacn{j} vdd 0 offset_dac")
        if latch_file.is_file():
            lines.append(f"Xl{j} outp{j} outn{j} 0 0 vdd 0 clk{j} loadp{j} loadn{j} vdd 0 select_latch")
        else:
            for side in "pn":
                lines.append(f"Nlp{side}{j} load{side}{j} out{side}{j} vdd vdd pmos_rvt nfin=2")
                lines.append(f"Nln{side}{j} load{side}{j} out{side}{j} 0 0 nmos_rvt nfin=2")
        for net in (f"inp{j}", f"inn{j}", f"clk{j}", f"outp{j}", f"outn{j}", f"dacp{j}",
                    f"dacn{j}", f"loadp{j}", f"loadn{j}"):
            lines.append(f"Cw_{net} {net} 0 {{wire_ff*cap_scale*1f}}")

    # Sparse can find the DAC's gate nodes singular at ss 0 C and lose the operating point
    stop = FIRST_EDGE + (cycles - 1) * PERIOD + DECIDE_AFTER + 2e-12
    lines += [".options klu", f".tran 1p {stop:.5e}", ".control", "run",
              f"meas tran supply find v(vdd) at={FIRST_EDGE:.5e}"]
    for j in range(len(plan)):
        for k in range(1, cycles - WARMUP + 1):
            edge = FIRST_EDGE + (k + WARMUP - 1) * PERIOD
            for side in "pn":
                lines.append(f"meas tran decide{side}_{j}_{k} find v(out{side}{j}) "
                             f"at={edge + DECIDE_AFTER:.5e}")
                lines.append(f"meas tran reset{side}_{j}_{k} find v(out{side}{j}) "
                             f"at={edge - RESET_BEFORE:.5e}")
    lines += [f"echo {spice.DONE_MARK}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_decisions(log_text, plan):
    """Decisions from a run's log: +1 for outp high, -1 for outn high, 0 for still undecided.

    Anything missing, a failed measurement, an output not reset, or both outputs high raises.
    """
    if re.search(r"^\s*meas.*failed", log_text, re.IGNORECASE | re.MULTILINE) or \
            re.search(r"\bfailed!", log_text):
        raise DecisionError("a decision measurement failed in the run")
    figures = spice.parse_figures(log_text)
    if "supply" not in figures or not 0.3 < figures["supply"] < 1.5:
        raise DecisionError("the run's log has no usable supply reading")
    half = figures["supply"] / 2
    low = 0.2 * figures["supply"]
    out = []
    for j, (code, levels) in enumerate(plan):
        row = []
        for k in range(1, len(levels) + 1):
            try:
                dp, dn = figures[f"decidep_{j}_{k}"], figures[f"deciden_{j}_{k}"]
                rp, rn = figures[f"resetp_{j}_{k}"], figures[f"resetn_{j}_{k}"]
            except KeyError as exc:
                raise DecisionError(f"decision {exc} of code {code} is missing from the log") from None
            if rp > low or rn > low:
                raise DecisionError(f"code {code}, level {levels[k - 1] * 1e3:.3f} mV: outputs "
                                    f"not reset ({rp:.3f} V, {rn:.3f} V)")
            if dp > half and dn > half:
                raise DecisionError(f"code {code}, level {levels[k - 1] * 1e3:.3f} mV: both "
                                    f"outputs high")
            row.append(1 if dp > half else -1 if dn > half else 0)
        out.append(row)
    return out


def _update(edges, levels, decisions, code):
    """Edges of the undecided band from one row of ascending levels and its decisions.

    edges is (low_a, low_b, high_a, high_b): the band's lower edge lies between low_a (highest
    level read low) and low_b (lowest level not read low), its upper edge between high_a
    (highest level not read high) and high_b (lowest level read high). A fast slicer has no
    band, so both edges meet at the threshold. Near the threshold the slicer's memory of
    earlier periods can swap a pair of neighbouring decisions, so a swap up to FUZZ wide
    becomes a bracket of both edges, and a wider one raises.
    """
    low_a, low_b, high_a, high_b = edges
    for level, decision in zip(levels, decisions):
        if decision < 0:
            low_a, high_a = max(low_a, level), max(high_a, level)
        elif decision > 0:
            low_b, high_b = min(low_b, level), min(high_b, level)
        else:
            low_b, high_a = min(low_b, level), max(high_a, level)
    for below, above in ((low_a, low_b), (high_a, high_b)):
        if below > above + FUZZ:
            raise DecisionError(f"code {code}: decisions {list(decisions)} are not monotonic "
                                f"in the input")
    if low_a > low_b or high_a > high_b:
        low, high = min(low_a, low_b, high_a, high_b), max(low_a, low_b, high_a, high_b)
        return low, high, low, high
    return low_a, low_b, high_a, high_b


def _needed(width, resolution):
    """Evenly spaced levels that cut a bracket `width` wide into pieces within the resolution."""
    if width <= resolution:
        return 0
    return int(np.ceil(width / resolution - 1e-9)) - 1


def _levels(edges, points, resolution):
    """Levels to try inside the open brackets of both edges, at most `points` in all.

    A bracket gets no more levels than it needs to reach the resolution in this round.
    """
    low_a, low_b, high_a, high_b = edges
    if low_b >= high_a:
        count = min(points, _needed(high_b - low_a, resolution))
        return np.linspace(low_a, high_b, count + 2)[1:-1]
    lower = _needed(low_b - low_a, resolution) > 0
    upper = _needed(high_b - high_a, resolution) > 0
    if lower and upper:
        first, second = points // 2, points - points // 2
    else:
        first, second = (points, 0) if lower else (0, points)
    first = min(first, _needed(low_b - low_a, resolution))
    second = min(second, _needed(high_b - high_a, resolution))
    return np.concatenate([np.linspace(low_a, low_b, first + 2)[1:-1],
                           np.linspace(high_a, high_b, second + 2)[1:-1]])


def bisect(decide, codes, span=SPAN, resolution=RESOLUTION, points=POINTS):
    """Threshold in volts for each code.

    decide(plan) takes [(code, ascending levels)] and returns a row of decisions per code (-1
    low, +1 high, 0 undecided at the sampling instant). A slow slicer leaves a band around its
    threshold undecided, and regeneration time depends only on the input's distance from the
    threshold, so the threshold is the centre of that band. Each round tries up to `points`
    levels inside the open brackets of the band's edges. resolution is one width for every
    code or a width for each code.
    """
    if not isinstance(resolution, dict):
        resolution = {c: resolution for c in codes}
    missing = [c for c in codes if c not in resolution]
    if missing:
        raise ValueError(f"codes {missing} have no resolution")
    edges = {}
    plan = [(c, np.linspace(-span, span, points)) for c in codes]
    for _ in range(MAX_ROUNDS):
        rows = decide(plan)
        if len(rows) != len(plan):
            raise DecisionError(f"{len(rows)} decision rows for {len(plan)} codes")
        for (c, levels), row in zip(plan, rows):
            if len(row) != len(levels):
                raise DecisionError(f"code {c}: {len(row)} decisions for {len(levels)} levels")
            if c not in edges:
                if row[0] != -1 or row[-1] != 1:
                    raise NoFlip(f"code {c}: the decision does not flip between "
                                 f"{levels[0] * 1e3:.2f} and {levels[-1] * 1e3:.2f} mV")
                edges[c] = (-span, span, -span, span)
            edges[c] = _update(edges[c], levels, row, c)
        # a bracket within rounding of the resolution needs no level, so it counts as closed
        plan = [(c, _levels(edges[c], points, resolution[c])) for c in codes
                if _needed(max(edges[c][1] - edges[c][0], edges[c][3] - edges[c][2]),
                           resolution[c]) > 0]
        if not plan:
            break
    else:
        raise DecisionError(f"brackets still wider than {min(resolution.values()) * 1e3} mV "
                            f"after {MAX_ROUNDS} rounds")
    return {c: 0.25 * sum(edges[c]) for c in codes}


def bisect_each(decide, guesses, windows, resolution=RESOLUTION):
    """Threshold in volts of each entry of guesses {key: guess in volts}, all entries side by side.

    windows lists the searches tried in turn as (half span, levels, around the guess or else
    around zero). Every entry starts in the first window, and an entry whose first round there
    finds no flip moves on to the next window alone while the others carry on, so one far guess
    costs the other entries nothing. decide(plan) takes [(key, ascending levels)] and returns a
    row of decisions per entry, as for bisect.
    """
    if not windows:
        raise ValueError("no search window")

    def start(key, number):
        span, points, around_guess = windows[number]
        return {"window": number, "centre": guesses[key] if around_guess else 0.0,
                "span": span, "points": points, "edges": None, "rounds": 0}

    searches = {key: start(key, 0) for key in guesses}
    while True:
        open_keys = [k for k, s in searches.items() if s["edges"] is None
                     or _needed(max(s["edges"][1] - s["edges"][0], s["edges"][3] - s["edges"][2]),
                                resolution) > 0]
        if not open_keys:
            break
        plan = []
        for key in open_keys:
            search = searches[key]
            if search["rounds"] == MAX_ROUNDS:
                raise DecisionError(f"{key}: bracket still wider than {resolution * 1e3} mV after "
                                    f"{MAX_ROUNDS} rounds")
            if search["edges"] is None:
                levels = np.linspace(-search["span"], search["span"], search["points"])
            else:
                levels = _levels(search["edges"], search["points"], resolution)
            plan.append((key, levels))
        rows = decide([(key, search_levels + searches[key]["centre"])
                       for key, search_levels in plan])
        if len(rows) != len(plan):
            raise DecisionError(f"{len(rows)} decision rows for {len(plan)} entries")
        for (key, levels), row in zip(plan, rows):
            search = searches[key]
            if len(row) != len(levels):
                raise DecisionError(f"{key}: {len(row)} decisions for {len(levels)} levels")
            search["rounds"] += 1
            if search["edges"] is None:
                if row[0] != -1 or row[-1] != 1:
                    if search["window"] + 1 == len(windows):
                        raise NoFlip(f"{key}: the decision does not flip between "
                                     f"{(levels[0] + search['centre']) * 1e3:.2f} and "
                                     f"{(levels[-1] + search['centre']) * 1e3:.2f} mV")
                    searches[key] = start(key, search["window"] + 1)
                    continue
                span = search["span"]
                search["edges"] = (-span, span, -span, span)
            search["edges"] = _update(search["edges"], levels, row, key)
    return {k: s["centre"] + 0.25 * sum(s["edges"]) for k, s in searches.items()}


def guess_window(resolution, points=POINTS):
    """Half width of a window that one round of `points` levels closes at the resolution."""
    return WINDOW_MARGIN * resolution * (points - 1) / 2


def bisect_near(decide, code, guess, resolution, points=POINTS):
    """Threshold in volts of one code, bisected first within a window around guess (V).

    A first round that finds no flip in the window starts again over WIDER_SPAN around the
    guess, and last over SPAN around zero.
    """
    tries = [(guess, guess_window(resolution, points)), (guess, WIDER_SPAN), (0.0, SPAN)]
    for number, (centre, span) in enumerate(tries, 1):
        def shifted(plan, centre=centre):
            return decide([(c, np.asarray(levels) + centre) for c, levels in plan])
        try:
            return centre + bisect(shifted, [code], span, resolution, points)[code]
        except NoFlip:
            if number == len(tries):
                raise


def thresholds(header_text, codes, folder, circuits=ROOT / "circuits", common_mode=None,
               dvt=(0.0, 0.0), resolution=RESOLUTION, guesses=None):
    """Input differential voltage (mV) at which the slicer's decision flips, for each code.

    Without a common mode the slicer sits at the front end's own, found at the corner first.
    guesses maps each code to where its threshold should lie (mV), which lets most codes
    close in one deck.
    """
    codes = [int(c) for c in codes]
    for c in codes:
        decode.dac_lines(c)
    if guesses is not None and set(guesses) != set(codes):
        raise ValueError(f"guesses for codes {sorted(guesses)} do not match {sorted(codes)}")
    folder = Path(folder)
    if common_mode is None:
        common_mode = front_end_common_mode(header_text, folder, circuits)
    runs = []

    # One code a deck, because three or more slicers with their DACs and latches in one deck
    # lose the operating point at ss 0 C
    def decide(plan):
        rows = []
        for entry in plan:
            name = f"dacstep_{len(runs)}"
            _, log = spice.run(deck(header_text, [entry], circuits, common_mode, dvt), folder, name)
            runs.append(name)
            rows += read_decisions(log, [entry])
        return rows

    if guesses is None:
        found = bisect(decide, codes, resolution=resolution)
    else:
        each = resolution if isinstance(resolution, dict) else {c: resolution for c in codes}
        found = {c: bisect_near(decide, c, guesses[c] * 1e-3, each[c]) for c in codes}
    bias = BIAS_GEN if (Path(circuits) / "bias_gen.sp").is_file() else STAND_IN
    load = SELECT_LATCH if (Path(circuits) / "select_latch.sp").is_file() else SURROGATE
    return {"threshold_mv": {c: found[c] * 1e3 for c in codes}, "bias": bias, "load": load,
            "runs": len(runs), "common_mode_v": common_mode}


def offset_and_step(threshold_mv):
    """Threshold at code 0 and the mean step over -32..31, both in mV, from found thresholds."""
    missing = [c for c in OFFSET_CODES if c not in threshold_mv]
    if missing:
        raise ValueError(f"thresholds at codes {missing} are missing")
    values = [threshold_mv[c] for c in OFFSET_CODES]
    if not np.all(np.isfinite(values)):
        raise ValueError("a threshold is not a number")
    return threshold_mv[0], (threshold_mv[31] - threshold_mv[-32]) / 63


def slicer_offsets(header_text, folder, draw, circuits=ROOT / "circuits", workers=4):
    """Threshold at code 0 and DAC step (mV) of each slicer in a mismatch draw.

    draw maps a slicer to (dvt_p, dvt_n) as moori.mismatch.draw gives it. The slicers run side by
    side, each in its own folder, at the front end's common mode for the corner. Code 0 runs
    first, and the outer codes are looked for a guessed step away from its threshold.
    """
    if not draw:
        raise ValueError("the mismatch draw names no slicer")
    for name, pair in draw.items():
        if len(pair) != 2 or not np.all(np.isfinite(pair)):
            raise ValueError(f"slicer {name}: the draw {pair} is not two numbers")
    folder = Path(folder)
    level = front_end_common_mode(header_text, folder, circuits)

    def one(name):
        dvt = tuple(draw[name])
        found = thresholds(header_text, [0], folder / name / "offset", circuits, level, dvt,
                           OFFSET_RESOLUTION, {0: 1e3 * (dvt[1] - dvt[0])})["threshold_mv"]
        outer = [c for c in OFFSET_CODES if c != 0]
        guesses = {c: found[0] + 1e3 * STEP_GUESS * c for c in outer}
        found.update(thresholds(header_text, outer, folder / name / "step", circuits, level, dvt,
                                STEP_RESOLUTION, guesses)["threshold_mv"])
        offset, step = offset_and_step(found)
        return name, {"offset_mv": offset, "step_mv": step, "common_mode_v": level}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, list(draw)))
