"""The offset bench: seeded mismatch, the calibration on transistors, residual by bisection."""

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from moori import dacstep, decode, mismatch, model, rtl_sim, spice
from moori.lane import (IREF, JITTER_PS, NOISE_MV, PAD_CAP, TX_EDGE, TX_SWING, UI, cells_netlist,
                        split_cells)
from moori.prbs import prbs7
from moori.bench import bench_main

ROOT = Path(__file__).resolve().parents[1]
DRAWS = 32
WORKERS = 2
SLICERS = mismatch.SLICERS
CODE_NETS = {"pe": "cpe", "me": "cme", "po": "cpo", "mo": "cmo"}
CLOCK_OF = {"pe": "ck", "me": "ck", "po": "ckb", "mo": "ckb"}
TX_COMMON_MODE = dacstep.TX_COMMON_MODE

# rx_slice instances that the calibration needs: the front end, the clocks, the slicers and
# their DACs, and the select latches that load the slicers. The bench drives the data clock
# buffer's input nets (the interpolator's outputs) through 50 ohm with 12 ps edges, as it drove
# the former clock pins, so the runs pay for no interpolator.
KEEP = ("xterm", "xbias", "xctle1", "xctle2", "xclk", "xspe", "xsme", "xspo", "xsmo",
        "xdpe", "xdme", "xdpo", "xdmo", "xsle", "xslo")

# Successive approximation as rx_train runs it. A transient has no noise, so every settled
# decision at one code is the same and one of them stands for rx_train's 128.
CODE_BITS = 7
STEPS = CODE_BITS + 1
COUNTED = 1

# A step from code 0 to -32 at ss still gives the old decision 100 ps later and the new one
# after 225 ps, while the DAC lines recover from the unit gates they charge. rx_train waits
# 5 words, so we throw away the first two decisions of each phase after a code change. The
# first step runs at the operating point's code 0 and only needs one period for the clocks.
SETTLE_PERIODS = (1, 2, 2, 2, 2, 2, 2, 2)

# Clock and step timing of the calibration run. The codes change BOUNDARY after a source clock
# edge, once the odd slicers have decided and while the even ones evaluate.
PERIOD = 2 * model.UI
CLOCK_EDGE = 12e-12
CLOCK_DELAY = 30e-12
BOUNDARY = 40e-12
LONGEST_INSERTION = 30e-12

# On the SS models 8 ps served the DAC with source switches on every bit. With drain switches on
# the coarse bits it moved trims by a code, which made 3 and 11 draws of 32 disagree with the
# logic at ss and ss 0 C, while 4 ps gave the 1 ps trims for 19 of the 20 slicers we compared. 4 ps costs
# about a quarter more CPU than 8 ps. On TT half the slicers made decisions that went back on
# themselves at 8 ps, so TT and FF keep 1 ps. At 16 ps the decisions go wrong with no abort.
MAX_STEP = 4e-12
STEP_OF_PROCESS = {"SS": MAX_STEP}

# The direct Newton solve of the operating point failed on every deck before gmin stepping
# found it, which cost a tenth of a slicer deck's iterations, so the decks start with gmin
# stepping. The figures came out the same to the last printed digit.
OPERATING_POINT = "noopiter"

# The calibration deck and a slicer deck with two codes miss their operating point at ss 0 C
# (iref, padp) unless every node has a path to ground. 1 Gohm takes under 1 nA, a thousandth
# of a DAC unit. Some draws still miss it with one shunt and find it with another, so a run
# that fails is tried again with the next.
SHUNTS = (1e9, 3e9, 1e8)

# At tt the 8 ps step sometimes gives decisions that go back on themselves by more than
# dacstep's fuzz, or a run that stops with "timestep too small", so such a slicer is run again
# at 1 ps
FINE_STEP = 1e-12

# Bisection around the expected threshold, one round of 0.8 mV when the guess holds. The
# resolution sits above the grid so that float rounding can't ask for a second round. A
# window that finds no flip hands its entry on to the next, around the guess and last around
# zero.
GUESS_SPAN = 2.8e-3
WIDER_SPAN = 16e-3
POINTS = 8
RESOLUTION = 0.85e-3
TRIM_WINDOWS = ((GUESS_SPAN, POINTS, True), (WIDER_SPAN, POINTS, True),
                (dacstep.SPAN, POINTS, False))
WHOLE_SPAN = ((dacstep.SPAN, POINTS, False),)
STEP_CODES = (-32, 31)
SECANT_CODES = 4

# At code 0 the threshold sat within 0.4 mV of dvt_n - dvt_p for every slicer at ss and ss 0 C,
# so two levels 0.8 mV apart find it on the 8-level window's grid in a third of the periods.
ZERO_WINDOWS = ((0.4e-3, 2, True),) + TRIM_WINDOWS

# The calibration sees the idle input alone, so the model's pulse is a bare cursor
CURSOR_MV = 100.0

# What the far end sends while we calibrate, straight into the pads
TRANSMITTER = ("static_zero", "prbs7", "idle")


class OffsetError(dacstep.DecisionError):
    """A calibration or offset result that is missing, garbled or inconsistent."""


# Successive approximation

def trial(level, step):
    """Offset-binary code tried at a step: the next bit set, or the level itself at the check."""
    return level if step == CODE_BITS else level | (0x40 >> step)


def at_rail(level):
    return level in (0, 127)


def approximate(ones_at, decisions=COUNTED):
    """rx_train's calibration of one slicer: (trim, cal_fail, [(code, ones)] per step).

    ones_at(code) returns how many of `decisions` decisions came out one at that two's
    complement code. A bit is kept when more than half were ones, because ones mean the
    threshold lies below the shorted input and a positive code raises it. The check step
    only sets cal_fail, which needs a code at a rail, so it is asked for only there.
    """
    half = decisions // 2
    level, tried = 0, []
    for step in range(STEPS):
        if step == CODE_BITS and not at_rail(level):
            return level - 64, False, tried
        code = trial(level, step) - 64
        ones = ones_at(code)
        if not isinstance(ones, (int, np.integer)) or isinstance(ones, bool) or \
                not 0 <= ones <= decisions:
            raise OffsetError(f"{ones!r} ones out of {decisions} decisions at code {code}")
        tried.append((code, int(ones)))
        if step < CODE_BITS and ones > half:
            level = trial(level, step)
    ones = tried[-1][1]
    failed = (level == 127 and ones > half) or (level == 0 and ones <= half)
    return level - 64, failed, tried


def worst_magnitude(values):
    """The largest magnitude among values, which must all be finite."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise OffsetError("no offsets, or an offset that is not a number")
    return float(np.max(np.abs(values)))


# The calibration deck

def calibration_body(slice_text):
    """rx_slice's front end, clock buffer, slicers, DACs and select latches at the top level,
    with the wire loads on the nets they use."""
    kept, caps = [], []
    for line in spice.subckt_body(slice_text):
        key = line.split()[0].lower()
        if key.startswith("c"):
            caps.append(line)
        elif key in KEEP:
            kept.append(line)
    missing = sorted(set(KEEP) - {line.split()[0].lower() for line in kept})
    if missing:
        raise spice.SimulationError(f"rx_slice has no instance {', '.join(missing)}")
    used = {n for line in kept for n in line.split()[1:] if "=" not in n}
    kept += [line for line in caps if line.split()[1] in used]
    return "\n".join(kept) + "\n"


def transmitter_levels(pattern, count):
    """Per-UI levels in -1..1 of the far end during calibration."""
    if pattern == "static_zero":
        return np.full(count, -1)
    if pattern == "idle":
        return np.zeros(count, dtype=int)
    if pattern == "prbs7":
        return 2 * prbs7(count).astype(int) - 1
    raise OffsetError(f"no transmitter pattern {pattern!r}")


def tanh_steps(levels, width):
    """Per-UI levels as a B-source expression of tanh edges, each going from 1 % to 99 % of
    its step within `width` from the start of its UI.

    It sets no breakpoints, which a PWL source would at every edge of the pattern.
    """
    scale = width / 4.6
    terms = [f"{levels[0]:.6g}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            terms.append(f"{levels[k] - levels[k - 1]:.6g}*(1+tanh((time-{k * UI + width / 2:.5e})/"
                         f"{scale:.4e}))/2")
    return " + ".join(terms)


def transmitter_sources(pattern, stop):
    """The far end's 0.5 Vppd open-circuit source behind 50 ohm a side, with its own pad."""
    levels = transmitter_levels(pattern, int(np.ceil(stop / UI)) + 1) * TX_SWING / 4
    return [f"Vtx txcm 0 {TX_COMMON_MODE}",
            f"Btxp txp txcm V = {tanh_steps(levels, TX_EDGE)}",
            f"Btxn txn txcm V = {tanh_steps(-levels, TX_EDGE)}",
            "Rtxp txp padp 50", "Rtxn txn padn 50",
            f"Ctxp padp 0 {PAD_CAP}", f"Ctxn padn 0 {PAD_CAP}"]


def _sources(draw, vdd, transmitter, stop):
    width = PERIOD / 2 - CLOCK_EDGE
    lines = [" ".join([".param"] + [f"dvt_{s}_{side}={draw[s][i]:.6g}" for s in SLICERS
                                    for i, side in enumerate("pn")]),
             "Vss vss 0 0", "Vdd vdd vss {vdd}", f"Iref vdd iref {IREF}",
             "Vcal cal_short vss {vdd}"] + transmitter_sources(transmitter, stop) + [
             f"Vckp ckps 0 PULSE(0 {{vdd}} {CLOCK_DELAY:.4e} {CLOCK_EDGE} {CLOCK_EDGE} "
             f"{width:.4e} {PERIOD:.4e})",
             f"Vckn ckns 0 PULSE({{vdd}} 0 {CLOCK_DELAY:.4e} {CLOCK_EDGE} {CLOCK_EDGE} "
             f"{width:.4e} {PERIOD:.4e})",
             "Rckp ckps pid_p 50", "Rckn ckns pid_n 50"]
    for s in SLICERS:
        lines += [f"V{line_net(s, name)} {line_net(s, name)} vss {{{'vdd' if level else 0}}}"
                  for name, level in decode.dac_lines(0).items()]
    return "\n".join(lines) + "\n"


def line_net(slicer, name):
    """rx_slice's net of one DAC line of a slicer (cpe_p0 and so on)."""
    return f"{CODE_NETS[slicer]}_{name}"


def line_tables():
    """Control script vectors of every DAC line's level at each offset-binary level 0..127,
    so the run can set the lines of the code that the approximation reaches."""
    return [f"compose line_{name} values "
            + " ".join(str(decode.dac_lines(level - 64)[name]) for level in range(128))
            for name in decode.DAC_LINES]


def code_of_lines(levels):
    """The DAC code that a slicer's lines ({name: 0 or 1}) stand for, one side only."""
    n = sum(levels[name] << k for k, name in enumerate(decode.DAC_N_LINES))
    p = sum(levels[name] << k for k, name in enumerate(decode.DAC_P_LINES))
    if n and p:
        raise OffsetError(f"DAC lines enable both sides: {levels}")
    code = n - p
    if decode.dac_lines(code) != levels:
        raise OffsetError(f"DAC lines {levels} are no code's lines")
    return code


def evaluation_start(slicer, period):
    """Source clock time at which a slicer's evaluation in a period begins, before insertion."""
    return CLOCK_DELAY + period * PERIOD + (PERIOD / 2 if CLOCK_OF[slicer] == "ckb" else 0.0)


def first_period(step, settle=SETTLE_PERIODS):
    """Clock period in which a step's codes are set."""
    return sum(settle[k] + COUNTED for k in range(step))


def boundary(step, settle=SETTLE_PERIODS):
    """When the codes of a step are set, just after the odd slicers' last decision."""
    return CLOCK_DELAY + first_period(step, settle) * PERIOD + BOUNDARY


def stop_time(settle=SETTLE_PERIODS):
    return boundary(STEPS, settle)


def _measures(step, vdd, settle=SETTLE_PERIODS):
    """Decisions at the end of each counted evaluation, outputs at its start, and the codes."""
    lines = []
    high, low = 0.9 * vdd, 0.1 * vdd
    counted = first_period(step, settle) + settle[step]
    for s in SLICERS:
        clock = CLOCK_OF[s]
        for n in range(1, COUNTED + 1):
            start = evaluation_start(s, counted + n - 1)
            for side in "pn":
                lines.append(f"meas tran d{side}_{step}_{s}_{n} find v({s}_{side}) "
                             f"when v({clock})={high:.5g} fall=1 td={start:.5e}")
                lines.append(f"meas tran r{side}_{step}_{s}_{n} find v({s}_{side}) "
                             f"when v({clock})={low:.5g} rise=1 td={start - PERIOD / 4:.5e}")
        settled = CLOCK_DELAY + counted * PERIOD
        for name in decode.DAC_LINES:
            lines.append(f"meas tran line_{step}_{s}_{name} find v({line_net(s, name)}) "
                         f"at={settled:.5e}")
    return lines


def _decide(step, vdd):
    """Keep the step's trial bit of every slicer or not, then set the lines of the next trial.

    level_<slicer> holds the offset-binary level kept so far, and the lines of the next trial
    come from the line tables.
    """
    bit = CODE_BITS - 1 - step
    lines = []
    for s in SLICERS:
        ones = " + ".join(f"(dp_{step}_{s}_{n} gt {vdd / 2:.6g})" for n in range(1, COUNTED + 1))
        lines += [f"let ones_{step}_{s} = {ones}",
                  f"let level_{s} = level_{s} + (ones_{step}_{s} gt {COUNTED // 2}) * {1 << bit}",
                  f"let trial_{s} = level_{s} + {(1 << bit) >> 1}"]
        for name in decode.DAC_LINES:
            lines += [f"let line = {vdd:.6g} * line_{name}[trial_{s}]",
                      f"alter v{line_net(s, name)} dc = $&line"]
    return lines


def _rail_check():
    """Run the check step only if some slicer kept every bit or none."""
    lines = ["let rails = 0"]
    for s in SLICERS:
        kept = [f"(ones_{k}_{s} gt {COUNTED // 2})" for k in range(CODE_BITS)]
        cleared = [f"(ones_{k}_{s} le {COUNTED // 2})" for k in range(CODE_BITS)]
        lines.append(f"let rails = rails + {' * '.join(kept)} + {' * '.join(cleared)}")
    return lines + ["if rails gt 0"]


def calibration_deck(header, cells, body, draw, vdd, max_step=MAX_STEP, settle=SETTLE_PERIODS,
                     transmitter="static_zero"):
    """One transient that runs the approximation's steps on all four slicers.

    The control script stops the run after each step, decides from the slicer outputs,
    alters the code sources and resumes, so the circuit is parsed and solved for its
    operating point once. The check step runs only when a slicer sits at a rail, and
    otherwise the transient ends with the last bit's step.
    """
    lines = [f".options klu {OPERATING_POINT}", ".control",
             f"stop when time > {boundary(1, settle):.5e}",
             f"tran 1p {stop_time(settle):.5e} 0 {max_step:.3g}", "delete all",
             f"meas tran clock_insertion when v(ck)={vdd / 2:.5g} rise=1"]
    lines += line_tables() + [f"let level_{s} = 0" for s in SLICERS]
    for step in range(STEPS):
        if step == CODE_BITS:
            lines += _rail_check()
        if step > 0:
            if step < STEPS - 1:
                lines.append(f"stop when time > {boundary(step + 1, settle):.5e}")
            lines += ["resume", "delete all"]
        lines += _measures(step, vdd, settle)
        if step < CODE_BITS:
            lines += _decide(step, vdd)
    lines.append("end")

    # differential left at the slicer inputs once the clocks run
    lines += ["let input = v(sp) - v(sn)",
              f"meas tran input_high max input from={boundary(0, settle):.5e}",
              f"meas tran input_low min input from={boundary(0, settle):.5e}",
              f"echo {spice.DONE_MARK}", ".endc", ".end", ""]
    return ("* offset calibration on rx_slice's front end and slicers\n" + header.rstrip()
            + "\n" + cells + "\n" + _sources(draw, vdd, transmitter, stop_time(settle)) + body
            + "\n".join(lines))


def read_steps(figures, vdd):
    """Per step and slicer, the code its sources held and its decisions (+1, -1, 0 undecided).

    The check step may be missing as a whole. A missing figure, outputs not reset before
    evaluation, both outputs high, or a code bit between the rails raises.
    """
    half, low = vdd / 2, 0.2 * vdd
    steps = []
    for step in range(STEPS):
        if step == CODE_BITS and not any(f"_{step}_{s}_" in k for k in figures for s in SLICERS):
            break
        row = {}
        for s in SLICERS:
            try:
                levels = {name: figures[f"line_{step}_{s}_{name}"] for name in decode.DAC_LINES}
                outputs = [(figures[f"dp_{step}_{s}_{n}"], figures[f"dn_{step}_{s}_{n}"],
                            figures[f"rp_{step}_{s}_{n}"], figures[f"rn_{step}_{s}_{n}"])
                           for n in range(1, COUNTED + 1)]
            except KeyError as exc:
                raise OffsetError(f"step {step} of {s}: {exc} is missing from the log") from None
            if any(low < v < vdd - low for v in levels.values()):
                raise OffsetError(f"step {step} of {s}: a DAC line sits between the rails "
                                  f"({levels})")
            code = code_of_lines({name: int(v > half) for name, v in levels.items()})
            decisions = []
            for dp, dn, rp, rn in outputs:
                if rp > low or rn > low:
                    raise OffsetError(f"step {step} of {s}: outputs not reset ({rp:.3f} V, "
                                      f"{rn:.3f} V)")
                if dp > half and dn > half:
                    raise OffsetError(f"step {step} of {s}: both outputs high")
                decisions.append(1 if dp > half else -1 if dn > half else 0)
            row[s] = (code, decisions)
        steps.append(row)
    return steps


def replay(steps, slicer):
    """The approximation over one slicer's recorded steps, checking that the run applied the
    codes it asks for."""
    record = iter(range(STEPS))

    def ones_at(code):
        step = next(record)
        if step >= len(steps):
            raise OffsetError(f"{slicer}: the run has no step {step}, which a code at a rail "
                              f"needs")
        applied, decisions = steps[step][slicer]
        if applied != code:
            raise OffsetError(f"{slicer}: step {step} ran at code {applied}, the approximation "
                              f"asks for {code}")
        return sum(d > 0 for d in decisions)

    return approximate(ones_at)


def with_shunt(deck, shunt):
    deck, count = re.subn(r"^(\.options klu\b.*)$", rf"\1 rshunt={shunt:.0e}", deck,
                          flags=re.MULTILINE)
    if count != 1:
        raise spice.SimulationError("the deck has no single '.options klu' line")
    return deck


def run_shunted(deck, folder, name):
    """spice.run with each shunt in turn until the run completes."""
    for number, shunt in enumerate(SHUNTS, 1):
        try:
            return spice.run(with_shunt(deck, shunt), folder, name)
        except spice.SimulationError:
            if number == len(SHUNTS):
                raise


def input_leak_mv(figures):
    """Largest differential magnitude at the slicer inputs during calibration, in mV."""
    try:
        high, low = figures["input_high"], figures["input_low"]
    except KeyError as exc:
        raise OffsetError(f"{exc} is missing from the calibration log") from None
    if not (math.isfinite(high) and math.isfinite(low)) or low > high:
        raise OffsetError(f"the slicer input range {low} to {high} V is garbled")
    return 1e3 * max(abs(high), abs(low))


def run_calibration(header, cells, body, draw, vdd, folder, max_step=MAX_STEP,
                    settle=SETTLE_PERIODS, transmitter="static_zero"):
    """Trim, cal_fail and the tried codes of each slicer, from the transistor run."""
    deck = calibration_deck(header, cells, body, draw, vdd, max_step, settle, transmitter)
    figures, _ = run_shunted(deck, folder, "calibration")
    insertion = figures.get("clock_insertion", math.nan) - CLOCK_DELAY
    if not 0 < insertion < LONGEST_INSERTION:
        raise OffsetError(f"the slicers' clock rises {insertion * 1e12:.1f} ps after its source, "
                          f"outside the step timing")
    steps = read_steps(figures, vdd)
    out = {"input_mv": input_leak_mv(figures)}
    for s in SLICERS:
        trim, failed, tried = replay(steps, s)
        out[s] = {"trim": trim, "cal_fail": failed, "tried": tried}
    return out


# Bisection in the slicer bench

def prepared(deck, max_step=MAX_STEP):
    """A dacstep slicer deck with our maximum step and operating point options."""
    deck, count = re.subn(r"^\.tran 1p (\S+)$", rf".tran 1p \1 0 {max_step:.3g}", deck,
                          flags=re.MULTILINE)
    if count != 1:
        raise spice.SimulationError("the slicer deck has no single '.tran 1p stop' line")
    deck, count = re.subn(r"^\.options klu$", f".options klu {OPERATING_POINT}", deck,
                          flags=re.MULTILINE)
    if count != 1:
        raise spice.SimulationError("the slicer deck has no single '.options klu' line")
    return deck


def thresholds(header, folder, circuits, common_mode, draw, guessed, windows,
               max_step=MAX_STEP, name="bisect"):
    """Threshold (mV) of each (slicer, code) in guessed {(slicer, code): guess in mV}, and the
    decks it took.

    draw maps each slicer to its (dvt_p, dvt_n). Every round puts the open entries of all
    slicers side by side in one slicer deck of dacstep's. Its input levels move along tanh
    steps, because the PWL ramps' breakpoints cost a fifth of the CPU and fall in the reset
    phase, where they bought no accuracy (the same decisions at ss).
    """
    folder = Path(folder)
    runs = []

    def decide(entries):
        if any(len(levels) == 0 for _, levels in entries):
            raise OffsetError("the bisection asks for a code with no levels")

        # The deck wants as many levels for every code, so a short row repeats its last
        longest = max(len(levels) for _, levels in entries)
        padded = [(code, np.concatenate([levels, np.full(longest - len(levels), levels[-1])]))
                  for (_, code), levels in entries]
        deck = prepared(dacstep.deck(header, padded, circuits, common_mode, smooth=True,
                                     dvts=[draw[s] for (s, _), _ in entries]), max_step)
        deck_name = f"{name}_{len(runs)}"
        _, log = run_shunted(deck, folder, deck_name)
        runs.append(deck_name)
        return [row[:len(levels)] for row, (_, levels)
                in zip(dacstep.read_decisions(log, padded), entries)]

    def search():
        found = dacstep.bisect_each(decide, {k: g * 1e-3 for k, g in guessed.items()}, windows,
                                    RESOLUTION)
        return {k: v * 1e3 for k, v in found.items()}

    if not guessed:
        return {}, 0
    try:
        return search(), len(runs)
    except dacstep.NoFlip:
        raise
    except spice.SimulationError:
        if max_step <= FINE_STEP:
            raise
        max_step = FINE_STEP
        return search(), len(runs)


def nominal_step(header, folder, circuits, common_mode, max_step=MAX_STEP):
    """DAC step (mV per code) of a slicer without mismatch, over codes -32..31."""
    found, _ = thresholds(header, folder, circuits, common_mode, {"nominal": (0.0, 0.0)},
                          {("nominal", c): 0.0 for c in STEP_CODES}, WHOLE_SPAN, max_step)
    low, high = (found[("nominal", c)] for c in STEP_CODES)
    return (high - low) / (STEP_CODES[1] - STEP_CODES[0])


def threshold_guesses(trim, step_mv, dvt):
    """Where the thresholds at code 0 and at the trim should lie, in mV.

    A positive delvtrand strengthens its device, so the offset is close to dvt_n - dvt_p. The
    trim is the highest code whose threshold lies below zero, so its threshold sits under
    zero by up to a step. At ss the residuals ran from -1.5 steps (a trim after a large code
    change that landed a code low) to 1.7 mV above zero (the slicer in place against the
    slicer deck), so we centre the search 0.65 of a step under zero, which settled 125 of
    128 slicers in one round.
    """
    out = {0: 1e3 * (dvt[1] - dvt[0])}
    if trim != 0:
        out[trim] = -0.65 * step_mv
    return out


def secant_step(trim, before_mv, after_mv, step_mv):
    """The draw's own step over the codes it used, or the nominal one for a trim near zero."""
    if abs(trim) < SECANT_CODES:
        return step_mv
    return (after_mv - before_mv) / trim


# One draw

def run_draw(seed, corner, cells, body, circuits, common_mode, step_mv, folder,
             max_step=MAX_STEP, transmitter="static_zero"):
    folder = Path(folder)
    draw = mismatch.draw(seed)
    found = run_calibration(corner.header, cells, body, draw, corner.vdd, folder, max_step,
                            transmitter=transmitter)
    trims = {s: found[s]["trim"] for s in SLICERS}
    guesses = {s: threshold_guesses(trims[s], step_mv, draw[s]) for s in SLICERS}

    # code 0 and the trims in decks of their own, because a deck runs as many periods as its
    # longest row
    at_zero, zero_runs = thresholds(corner.header, folder, circuits, common_mode, draw,
                                   {(s, 0): guesses[s][0] for s in SLICERS}, ZERO_WINDOWS,
                                   max_step, "code_0")
    at_trim, trim_runs = thresholds(corner.header, folder, circuits, common_mode, draw,
                                  {(s, trims[s]): guesses[s][trims[s]] for s in SLICERS
                                   if trims[s] != 0}, TRIM_WINDOWS, max_step, "trim")
    at_trim.update(at_zero)

    result = {"seed": seed, "input_mv": found["input_mv"], "bisection_runs": zero_runs + trim_runs,
              "slicers": {}}
    for s in SLICERS:
        trim = trims[s]
        before, after = at_zero[(s, 0)], at_trim[(s, trim)]
        result["slicers"][s] = {
            "dvt_mv": [1e3 * v for v in draw[s]], "trim": trim,
            "cal_fail": found[s]["cal_fail"], "tried": found[s]["tried"],
            "before_mv": before, "residual_mv": after,
            "step_mv": secant_step(trim, before, after, step_mv)}
    return result


# The logic against the model

def draw_params(result, corner_name):
    """Model parameters that put each slicer's threshold where the transistors put it."""
    slicers = result["slicers"]
    t = model.UI * np.arange(8)
    v = np.zeros(8)
    v[3] = CURSOR_MV * 1e-3
    return model.ModelParams(pulse_t=t, pulse_v=v,
                             offset_mv={s: slicers[s]["before_mv"] for s in SLICERS},
                             step_mv={s: slicers[s]["step_mv"] for s in SLICERS},
                             clock_delay_s=0.0, noise_mv=NOISE_MV, jitter_ps=JITTER_PS,
                             corner=corner_name,
                             source=f"offset bench, seed {result['seed']}, schematic")


def disagreements(results, logic):
    """Draws in which the logic's trim of any slicer lies more than one code from the
    transistors' trim."""
    if len(logic) != len(results):
        raise OffsetError(f"{len(logic)} logic calibrations for {len(results)} draws")
    count = 0
    for result, found in zip(results, logic):
        trims = found.get("trims")
        if not isinstance(trims, dict) or set(trims) != set(SLICERS):
            raise OffsetError(f"seed {result['seed']}: the logic returned no trims")
        if any(abs(trims[s] - result["slicers"][s]["trim"]) > 1 for s in SLICERS):
            count += 1
    return count


# The bench

def run(corner, cells, folder, draws=DRAWS, workers=WORKERS, max_step=MAX_STEP,
        transmitter="static_zero"):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    circuits = split_cells(cells, folder / "cells")
    body = calibration_body((ROOT / "circuits" / "rx_slice.sp").read_text())
    common_mode = dacstep.front_end_common_mode(corner.header, folder / "common_mode", circuits)
    step_mv = nominal_step(corner.header, folder / "step", circuits, common_mode, max_step)
    if not 0.5 < step_mv < 10:
        raise OffsetError(f"the DAC step of {step_mv:.3f} mV per code is not usable")

    def one(seed):
        return run_draw(seed, corner, cells, body, circuits, common_mode, step_mv,
                        folder / f"seed_{seed:02d}", max_step, transmitter)

    # A failed draw cancels the draws not yet started
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, seed) for seed in range(1, draws + 1)]
        try:
            results = [f.result() for f in futures]
        except BaseException:
            for f in futures:
                f.cancel()
            raise

    logic = rtl_sim.calibrate([draw_params(r, corner.name) for r in results], folder / "logic",
                              seeds=[r["seed"] for r in results])
    for result, found in zip(results, logic):
        result["logic"] = found
    (folder / "draws.json").write_text(json.dumps(results, indent=1) + "\n")

    slicers = [r["slicers"][s] for r in results for s in SLICERS]
    return {
        "residual_mv": worst_magnitude(x["residual_mv"] for x in slicers),
        "before_trim_mv": worst_magnitude(x["before_mv"] for x in slicers),
        "draws": len(results),
        "rtl_disagreements": disagreements(results, logic),
        "cal_failures": sum(x["cal_fail"] for x in slicers),
        "calibration_input_mv": worst_magnitude(r["input_mv"] for r in results),
        "step_mv": step_mv,
        "common_mode_v": common_mode,
    }


def max_step_of(corner_name, overrides):
    """The largest time step for a corner, 1 ps unless its models are SS."""
    process = overrides.get("process") or spice.CORNERS.get(corner_name, {}).get("process")
    return STEP_OF_PROCESS.get(process, FINE_STEP)


def _options(parser):
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--draws", type=int, default=DRAWS, help="seeds 1 to this")
    parser.add_argument("--max-step-ps", type=float, default=None,
                        help="largest transient step, 8 at ss corners and 1 elsewhere")
    parser.add_argument("--transmitter", choices=TRANSMITTER, default="static_zero",
                        help="what the far end sends through calibration")


def _check(args):
    if args.workers < 1 or args.draws < 1:
        raise OffsetError("--workers and --draws must be at least 1")


def _figures(corner, folder, args, overrides):
    max_step = (max_step_of(corner.name, overrides) if args.max_step_ps is None
                else args.max_step_ps * 1e-12)
    figures = run(corner, cells_netlist(), folder, args.draws, args.workers, max_step,
                  args.transmitter)
    figures["max_step_ps"] = max_step * 1e12
    return figures


def main(argv=None):
    return bench_main("offset", _figures, argv, __doc__, _options, _check,
                      (model.ModelError, rtl_sim.RtlSimError))
