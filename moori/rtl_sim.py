"""rx_logic in Icarus under cocotb, with the model's AnalogSide as the slicers and demux."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import cocotb
import cocotb.simulator
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Event, FallingEdge, RisingEdge
from cocotb.utils import get_sim_time

from moori import decode

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in
           ("rx_prbs_pkg.sv", "rx_checker.sv", "rx_train.sv", "rx_cdr.sv", "rx_regs.sv",
            "rx_logic.sv")]
TOP = "rx_logic"
ICARUS_MAJOR = 13
CK2_PS = 500
WORD_PS = 4 * CK2_PS

# The chip's own delays around the loop, for the Harness
ANALOG_PATH = ROOT / "tests" / "cases" / "logic" / "analog_path.json"


def analog_delays(corner):
    """The Harness's delays: a sample's path to its capture edge, and a code's to the clock.

    A corner without a path of its own (the tap-built cases and ss 0 C) takes the longest.
    """
    from moori import model

    path = json.loads(ANALOG_PATH.read_text())
    by_corner = path["capture_path_ui"]
    ui = by_corner.get(corner, max(by_corner.values()))
    return {"path_ps": ui * model.UI * 1e12,
            "apply_ps": path["line_delay_ps"] + path["interpolator_settling_ps"]}


# Without delays of its own the analog side samples a word as the word is driven, half a ck2
# period before its capture, and applies new outputs from the first ck2 edge after the word clock's
UNDELAYED_PS = CK2_PS / 2
SLICERS = ("pe", "me", "po", "mo")
EDGE = "ed"
ALL_SLICERS = SLICERS + (EDGE,)
PI_CODES = 64

# Register map
CONTROL, STATUS, TRIM, H1, CODES, OVERRIDE, COARSE, RUNS = range(8)
SYNC_ERRORS, ERRORS_PE, ERRORS_ME, ERRORS_PO, ERRORS_MO, WORDS, CDR_CONTROL, CDR_STATUS = \
    range(8, 16)
START, PRBS31, SKIP_CALIBRATION, CODE_OVERRIDE, CLEAR, CAL_SHORT_FORCE, INVERT = \
    (1 << i for i in range(7))

# CDR_CONTROL fields
CDR_OVERRIDE, CDR_FREEZE, EDGE_TRIM_LOAD = 1 << 8, 1 << 9, 1 << 24

# Words from start to done, far above what a bring-up with the default counts takes
MAX_WORDS = 40000

# rx_train's states, and words for one calibration, about twice its time-out
CALIBRATE_STATE, WAIT_STATE, CDR_LOCK_STATE, SEARCH_STATE, DONE_STATE = 1, 2, 3, 4, 9
CALIBRATION_WORDS = 2500

# Words kept after done for the mean code, many limit cycles long
HOLD_WORDS = 256


class RtlSimError(RuntimeError):
    """A logic simulation that could not be built, did not run or left no result."""


# Running Icarus

def icarus_version():
    try:
        out = subprocess.run(["iverilog", "-V"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise RtlSimError(f"iverilog -V did not run: {exc}") from None
    found = re.search(r"Icarus Verilog version (\d+)", out)
    if not found:
        raise RtlSimError("iverilog -V printed no version")
    return int(found.group(1))


def build(folder, parameters=None):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RtlSimError(f"{tool} is not on PATH")
    version = icarus_version()
    if version < ICARUS_MAJOR:
        raise RtlSimError(f"{shutil.which('iverilog')} is Icarus {version}; the RTL needs "
                          f"{ICARUS_MAJOR} or later")
    missing = [str(p) for p in SOURCES if not p.is_file()]
    if missing:
        raise RtlSimError(f"RTL sources missing: {', '.join(missing)}")
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     parameters=dict(parameters or {}), timescale=("1ps", "1ps"), always=True,
                     log_file=folder / "build.log")
    except (subprocess.CalledProcessError, RuntimeError, SystemExit, OSError) as exc:
        raise RtlSimError(f"Icarus could not build {TOP}: {exc}; see {folder / 'build.log'}") from None
    return runner


def simulate(folder, module, testcase, config, parameters=None, python_path=()):
    """Run one cocotb test on a fresh build and return the result it wrote."""
    from cocotb_tools.runner import get_results

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config_path = folder / "config.json"
    result_path = folder / "result.json"
    results_xml = folder / "results.xml"
    for stale in (result_path, results_xml):
        stale.unlink(missing_ok=True)
    config_path.write_text(json.dumps(config, indent=1) + "\n")

    runner = build(folder, parameters)
    # cocotb's default runs pytest's assertion rewriting on every module imported in the
    # simulator, numpy and scipy among them, which cost about 15 s of CPU a simulation. The
    # tests here report through their result files and need none of it. OpenBLAS gets one
    # thread, because its pool spins on every core for a while after numpy loads, about 0.5 s
    # of CPU a simulation, and nothing here calls BLAS on arrays large enough to split.
    env = {"MOORI_RTL_CONFIG": str(config_path), "MOORI_RTL_RESULT": str(result_path),
           "COCOTB_REWRITE_ASSERTION_FILES": "", "OPENBLAS_NUM_THREADS": "1"}
    log = folder / "sim.log"

    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH. Paths are only
    # ever added, so that runs in several threads see the same list.
    for entry in (str(ROOT), *(str(Path(p).resolve()) for p in python_path)):
        if entry not in sys.path:
            sys.path.append(entry)
    try:
        runner.test(test_module=module, testcase=testcase, hdl_toplevel=TOP, test_dir=folder,
                    extra_env=env, log_file=log, results_xml=results_xml)
    except (subprocess.CalledProcessError, RuntimeError, SystemExit, OSError) as exc:
        raise RtlSimError(f"the simulation of {testcase} failed ({exc}); see {log}") from None
    try:
        tests, failed = get_results(results_xml)
    except RuntimeError as exc:
        raise RtlSimError(f"{testcase} left no usable results: {exc}; see {log}") from None
    if tests != 1 or failed:
        raise RtlSimError(f"{testcase}: {failed} of {tests} cocotb tests failed; see {log}")
    try:
        return json.loads(result_path.read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise RtlSimError(f"{testcase} left no readable result at {result_path}: {exc}") from None


def train(params, folder, seed=1, pattern="prbs7", phase_s=None, stuck=None, parameters=None,
          trace=False, idle_from=None, idle_until=None, idle="zero", swapped=False, invert=False,
          checked=None, clock_phase_s=None, ppm=0.0, sj_uipp=0.0, sj_hz=0.0, rj_ps=None,
          hold_words=None, delays=None):
    """Bring-up of rx_logic against AnalogSide(params): final codes, trims, h1 codes and flags.

    cal_fail and h1_fail are the status flags, and cal_fail_slicers and h1_fail_slicers hold them
    per slicer (cal_fail_ed for the edge slicer). training_failures counts the slicers whose
    calibration or h1 search did not converge, and a wait, lock, clock-recovery or state time-out
    fails all of them. With trace set, the result also holds the Harness.record rows from reset
    on (trace), the words recorded (trace_words), and the data code and the loop's frequency
    term of each (trace_codes, trace_frequency).
    idle_from, idle_until, idle, swapped and the clock's arguments go to AnalogSide, and invert
    sets the polarity bit with the start. The logic checks the transmitter's pattern unless
    checked names another. delays holds the Harness's path_ps and apply_ps.

    The run goes on for hold_words after done before the registers are read (HOLD_WORDS with a
    clock and none without, unless given). With clock_phase_s set the analog side samples at the
    interpolators' codes, and pi_code_mean and pi_code_peak_to_peak come from the data
    code over those words (model.mean_lock_code). pi_code_trace holds the data code of every word
    from reset, and pi_done_word the trace index at which done was seen. phase_drift_ui is the
    largest move of the sampling phase against the sent bits from the start of the h1 search on,
    so a clock that slipped a bit shows at least half a UI there.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.json"
    params.to_json(params_path)
    clock = None
    if clock_phase_s is not None:
        clock = {"clock_phase_s": float(clock_phase_s), "ppm": float(ppm),
                 "sj_uipp": float(sj_uipp), "sj_hz": float(sj_hz),
                 "rj_ps": None if rj_ps is None else float(rj_ps)}
    config = {"params": str(params_path), "seed": int(seed), "pattern": pattern,
              "phase_s": phase_s, "stuck": {s: sorted(int(c) for c in codes)
                                            for s, codes in (stuck or {}).items()},
              "trace": bool(trace), "idle_from": idle_from, "idle_until": idle_until,
              "idle": idle, "swapped": bool(swapped), "invert": bool(invert),
              "checked": checked or pattern, "clock": clock, "delays": delays,
              "hold_words": int(hold_words if hold_words is not None
                                else HOLD_WORDS if clock else 0)}
    result = simulate(folder, "moori.rtl_sim", "bring_up", config, parameters)
    out = summarize(result)
    if clock:
        from moori import model

        done = result["pi_done_word"]
        held = result["pi_code_trace"][done:] if done is not None else []
        if not out["cdr_locked"] or len(held) < config["hold_words"]:
            out["pi_code_mean"], out["pi_code_peak_to_peak"] = None, None
        else:
            out["pi_code_mean"], out["pi_code_peak_to_peak"] = model.mean_lock_code(held)
        out["phase_drift_ui"] = phase_drift(result)
    return out


def phase_drift(result):
    """Largest move of the sampling phase against the transmitter's bits from the h1 search on.

    The phase is the analog side's, each word's first instant less the launch of the bit it
    decides, so a clock that slips by a bit moves it by a UI. In UI, or None without a lock.
    """
    first = result["search_word"]
    phases = result["sampling_phase_trace"]
    if first is None or first >= len(phases):
        return None
    from moori import model

    after = np.array(phases[first:])
    return float(np.max(np.abs(after - after[0])) / model.UI)


def calibrate(params_list, folder, seeds, parameters=None):
    """Offset calibration alone against AnalogSide(params) for each entry, in one Icarus run.

    Each entry restarts the sequencer and is read once it leaves calibration. Returns, per
    entry, the trims and the per-slicer cal_fail flags.
    """
    if len(seeds) != len(params_list) or not params_list:
        raise RtlSimError(f"{len(params_list)} parameter sets for {len(seeds)} seeds")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for i, params in enumerate(params_list):
        path = folder / f"params_{i}.json"
        params.to_json(path)
        paths.append(str(path))
    config = {"params_list": paths, "seeds": [int(s) for s in seeds]}
    result = simulate(folder, "moori.rtl_sim", "calibrations", config, parameters)
    runs = result.get("calibrations")
    if not isinstance(runs, list) or len(runs) != len(paths):
        raise RtlSimError(f"the calibrations left {0 if not isinstance(runs, list) else len(runs)} "
                          f"results for {len(paths)} parameter sets")
    for i, found in enumerate(runs):
        if found.get("timed_out"):
            raise RtlSimError(f"calibration {i} did not finish within {CALIBRATION_WORDS} words")
    return runs


def summarize(result):
    failed = {s for s in SLICERS if result["cal_fail_slicers"][s] or result["h1_fail_slicers"][s]}
    if result["cal_fail_ed"]:
        failed.add(EDGE)
    if result["wait_timeout"] or result["lock_timeout"] or result["state_timeout"] \
            or result["cdr_timeout"] or not result["done"]:
        failed = {*SLICERS, EDGE}
    out = dict(result)
    out["training_failures"] = len(failed)
    return out


# cocotb side

def signed_byte(value):
    return value - 256 if value & 0x80 else value


def unpack(value):
    """Four signed bytes, pe in the low byte."""
    return {s: signed_byte((value >> (8 * i)) & 0xFF) for i, s in enumerate(SLICERS)}


def pack(codes):
    return sum((int(codes[s]) & 0xFF) << (8 * i) for i, s in enumerate(SLICERS))


# Interpolator lines

def code_lines(code):
    """(select, thermometer) of one interpolator code as the RTL's buses hold them: select is
    {s1, s0}, bit k-1 is t_k."""
    if isinstance(code, bool) or int(code) != code or not 0 <= code < PI_CODES:
        raise ValueError(f"interpolator code {code!r} is outside 0..{PI_CODES - 1}")
    s0, s1, thermometer = decode.phase_select(int(code))
    return s1 << 1 | s0, sum(bit << k for k, bit in enumerate(thermometer))


def line_code(select, thermometer):
    """The code that a select and thermometer pair stands for, or RtlSimError if none does."""
    if not 0 <= select < 4 or not 0 <= thermometer < 1 << 16:
        raise RtlSimError(f"select {select} or thermometer {thermometer:#x} is out of range")
    units = thermometer.bit_count()
    if thermometer != (1 << units) - 1:
        raise RtlSimError(f"thermometer {thermometer:#06x} is not a run of ones from t1")
    s1, s0 = select >> 1, select & 1
    quadrant = {(0, 0): 0, (1, 0): 1, (1, 1): 2, (0, 1): 3}[(s0, s1)]
    step = 16 - units if quadrant % 2 else units
    if step == 16:
        raise RtlSimError(f"select {select:02b} with {units} units is no code")
    return (16 * quadrant + step) % PI_CODES


# The word loop reads and drives its pins through the simulator's own handles, which cost a tenth
# of cocotb's value objects. A write goes straight in, where cocotb would hold it for the
# ReadWrite phase of the same instant, and nothing in rx_logic takes d or e before ck2 falls.
DEPOSIT = 0
EDGE_DRAWS = 4096
LINE_CODES = {}


def raw_unsigned(handle):
    text = handle.get_signal_val_binstr()
    try:
        return int(text, 2)
    except ValueError:
        raise RtlSimError(f"{handle.get_name_string()} holds {text}") from None


def raw_signed(handle):
    text = handle.get_signal_val_binstr()
    try:
        value = int(text, 2)
    except ValueError:
        raise RtlSimError(f"{handle.get_name_string()} holds {text}") from None
    return value - (1 << len(text)) if text[0] == "1" else value


def cached_line_code(select, thermometer):
    key = (select, thermometer)
    code = LINE_CODES.get(key)
    if code is None:
        code = LINE_CODES[key] = line_code(select, thermometer)
    return code


class Harness:
    """Clock, reset, register access and the analog side's words for one rx_logic.

    A word's first bit is sampled path_ps before the ck2 falling edge that captures it, and the
    codes, lines and cal_short apply to samples from apply_ps after the word clock edge that
    sets them.
    """

    def __init__(self, dut, analog=None, seed=1, path_ps=None, apply_ps=None):
        self.dut = dut
        self.analog = analog
        self.path_ps = UNDELAYED_PS if path_ps is None else float(path_ps)
        self.apply_ps = UNDELAYED_PS if apply_ps is None else float(apply_ps)
        self._now = 0
        self.count = 0
        self.flips = {}
        self.injected = {s: 0 for s in SLICERS}
        self.trace = []
        self.trace_words = 0
        self.code_trace = []
        self.edge_code_trace = []
        self.phase_trace = []
        self.search_word = None
        self.lock_word = None
        self.lock_frequency = None
        self._lock_start = None
        self.trace_codes = []
        self.trace_frequency = []
        self._previous_bit = 0
        self._codes = [getattr(dut, f"code_{s}") for s in SLICERS]
        self._edge_rng = np.random.default_rng(seed)
        self._edge_picks = []
        self._edge_next = 0
        self._jitter_next = None
        self._jitter_cycle = None
        self._ahead = []
        self._raw = None

    def _raw_pins(self):
        if self._raw is None:
            dut = self.dut
            names = {s: f"code_{s}" for s in ALL_SLICERS}
            names.update(data_select="pi_data_select", data_thermometer="pi_data_thermometer",
                         edge_select="pi_edge_select", edge_thermometer="pi_edge_thermometer",
                         cal_short="cal_short", state="state_code", cdr_locked="cdr_locked",
                         word_clock="ck_word", d="d", e="e")
            self._raw = {key: getattr(dut, name)._handle for key, name in names.items()}
            self._raw["frequency"] = dut.cdr.frequency._handle
        return self._raw

    async def reset(self, cycles=8):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.d.value = 0
        dut.e.value = 0
        Clock(dut.ck2, CK2_PS, unit="ps", impl="gpi").start()
        await ClockCycles(dut.ck2, cycles)
        dut.rst_n.value = 1
        await ClockCycles(dut.ck2, 16)
        if self.analog is not None:
            cocotb.start_soon(self._feed())

    def _outputs(self):
        pins = self._raw_pins()
        codes = {s: raw_signed(pins[s]) for s in ALL_SLICERS}
        data_code = cached_line_code(raw_unsigned(pins["data_select"]),
                                     raw_unsigned(pins["data_thermometer"]))
        edge_code = cached_line_code(raw_unsigned(pins["edge_select"]),
                                     raw_unsigned(pins["edge_thermometer"]))
        return codes, raw_unsigned(pins["cal_short"]), data_code, edge_code

    def _edges(self, bits, code, cal_short):
        # A side without a clock has no edge instant. With cal_short high the edge slicer takes
        # the mean of its two bits' inputs against its own threshold, so that its calibration
        # sees the noise. Otherwise each edge sample falls on either bit at random, as a clock
        # centred on the crossing would give.
        if cal_short:
            levels = self.analog.last_input_mv
            threshold = self.analog.params.threshold_mv(EDGE, code)
            return [int((levels[2 * k] + levels[2 * k + 1]) / 2 > threshold) for k in range(4)]
        # Draws are taken in blocks, which leaves the generator's sequence as it was
        if self._edge_next == len(self._edge_picks):
            self._edge_picks = (self._edge_rng.random(EDGE_DRAWS) < 0.5).tolist()
            self._edge_next = 0
        first = self._edge_next
        self._edge_next += 4
        pick = self._edge_picks[first:first + 4]
        return [bits[2 * k] if pick[k] else bits[2 * k + 1] for k in range(4)]

    def _watch_lock(self, state):
        # The frequency term on the word at which the clock recovery first declares lock, and
        # the words it took from the start of the sequencer's clock-lock state
        if self.lock_word is not None or state != CDR_LOCK_STATE:
            return
        word = len(self.code_trace) - 1
        if self._lock_start is None:
            self._lock_start = word
        pins = self._raw_pins()
        if raw_unsigned(pins["cdr_locked"]):
            self.lock_word = word - self._lock_start
            self.lock_frequency = raw_signed(pins["frequency"])

    def set_jitter(self, uipp, hz):
        """Sinusoidal jitter of the clocked analog side from the next upward zero crossing.

        The side's jitter is sin(2 pi hz t) of the absolute instant, so a change of amplitude or
        frequency is made where that sine is at zero, to avoid a jump of the phase. A change of
        frequency must go through amplitude 0 at the old one.
        """
        if uipp and self.analog.sj_uipp and hz != self.analog.sj_hz:
            raise ValueError("change the jitter's frequency through amplitude 0")
        self._jitter_next = (float(uipp), float(hz))
        self._jitter_cycle = None

    async def jitter_applied(self, limit):
        """Words until the change asked of set_jitter has been made, or None past the limit."""
        for waited in range(limit):
            if self._jitter_next is None:
                return waited
            await self.words(1)
        return None

    def _jitter_step(self, instant):
        # Words are made in the order of their instants, so the change applies from the next one
        uipp, hz = self._jitter_next
        cycle = int(hz * instant) if hz else 0
        if self._jitter_cycle is not None and cycle != self._jitter_cycle:
            self.analog.sj_uipp, self.analog.sj_hz = uipp, hz
            self._jitter_next = None
        self._jitter_cycle = cycle

    def _outputs_at(self, instant):
        """The outputs that apply at a sampling instant (ps), and the instant they stop applying.

        The next change is at most one word clock period after the last one read, and no sooner
        than the next word clock edge, so the end is known for every instant up to then.
        """
        records = self._records
        while len(records) > 1 and records[1][0] <= instant:
            records.pop(0)
        if len(records) > 1:
            return records[0][1], records[1][0]
        if self._last_word_edge is None:
            return records[0][1], self._now + CK2_PS / 2 + self.apply_ps
        return records[0][1], self._last_word_edge + WORD_PS + self.apply_ps

    def _make_words(self):
        """Words for this ck2 edge on, each sampled path_ps before the edge that captures it."""
        first = self._now + CK2_PS / 2 - self.path_ps
        outputs, until = self._outputs_at(first)
        codes, cal_short, data_code, edge_code = outputs
        if not getattr(self.analog, "clocked", False):
            bits = self.analog.word(codes, cal_short)
            return [(bits, self._edges(bits, codes[EDGE], cal_short))]

        # Words that share their outputs are made in one call, up to a word clock period of
        # them. While a change of the jitter is pending, words are made one at a time, so that
        # the change lands on the word where it falls.
        count = 1
        if self._jitter_next is None:
            while count < 4 and first + count * CK2_PS < until:
                count += 1
        made = self.analog.words(count, codes, cal_short, data_code, edge_code)
        if self._jitter_next is not None:
            self._jitter_step(made[0][2])
        return [(bits, edges) for bits, edges, _ in made]

    async def _feed(self):
        # Each ck2 rising edge runs the word step straight from the simulator's callback rather
        # than by waking a task, which saves about a third of the cost per edge. The callback
        # fires once, so the step registers the next one. An error in the step is raised here,
        # in the task, and the task's end takes the last callback away.
        pins = self._raw_pins()
        if cocotb.simulator.get_precision() != -12:
            raise RtlSimError("the simulation's time step is not 1 ps")
        self._records = [(-np.inf, self._outputs())]
        self._last_word_edge = None
        step = self._word_step(pins)
        clock = self.dut.ck2._handle
        failed = Event()
        errors = []
        pending = None

        def on_edge():
            nonlocal pending
            pending = None
            try:
                step()
            except Exception as exc:
                errors.append(exc)
                failed.set()
                return
            pending = cocotb.simulator.register_value_change_callback(
                clock, on_edge, cocotb.simulator.RISING)

        pending = cocotb.simulator.register_value_change_callback(
            clock, on_edge, cocotb.simulator.RISING)
        try:
            await failed.wait()
        finally:
            if pending is not None:
                pending.deregister()
        raise errors[0]

    def _word_step(self, pins):
        word_clock, state_pin, d_pin, e_pin = (pins[k] for k in ("word_clock", "state", "d", "e"))
        clocked = getattr(self.analog, "clocked", False)
        was_high = True

        def step():
            nonlocal was_high
            self._now = float(get_sim_time("step"))

            # Codes, lines and cal_short only change on the word clock's rising edge, half a ck2
            # period before this edge, and they reach the slicers apply_ps after it
            high = raw_unsigned(word_clock) == 1
            if high and not was_high:
                outputs = self._outputs()
                self._last_word_edge = self._now - CK2_PS / 2
                self._records.append((self._last_word_edge + self.apply_ps, outputs))
                self.code_trace.append(outputs[2])
                self.edge_code_trace.append(outputs[3])
                if clocked:
                    self.phase_trace.append(self.analog.first_phase_s())
                    state = raw_unsigned(state_pin)
                    if self.search_word is None and state == SEARCH_STATE:
                        self.search_word = len(self.code_trace) - 1
                    self._watch_lock(state)
            was_high = high

            if not self._ahead:
                self._ahead = self._make_words()
            bits, edges = self._ahead.pop(0)
            flip = self.flips.pop(self.count, 0)

            # A flipped bit is classed by the received bit before it, which is the reference's
            # own bit as long as the link makes no errors of its own
            previous = self._previous_bit
            for i, bit in enumerate(bits if flip else ()):
                if flip >> i & 1:
                    plus, minus = ("pe", "me") if i % 2 == 0 else ("po", "mo")
                    self.injected[plus if previous else minus] += 1
                previous = bit
            self._previous_bit = bits[-1]
            b0, b1, b2, b3, b4, b5, b6, b7 = bits
            e0, e1, e2, e3 = edges
            d_pin.set_signal_val_int(DEPOSIT, (b0 | b1 << 1 | b2 << 2 | b3 << 3 | b4 << 4
                                               | b5 << 5 | b6 << 6 | b7 << 7) ^ flip)
            e_pin.set_signal_val_int(DEPOSIT, e0 | e1 << 1 | e2 << 2 | e3 << 3)
            self.count += 1

        return step

    async def record(self):
        """Rows of [word, state, pe, me, po, mo] in self.trace, one each time a value changes.

        Start it before reset. Word 0 is the first falling edge of ck_word after rst_n rises,
        and values are read on falling edges, where the state and the pins have settled. The
        data interpolator's code and the loop's frequency term of every word go in
        self.trace_codes and self.trace_frequency.
        """
        dut = self.dut
        await RisingEdge(dut.rst_n)
        edge = FallingEdge(dut.ck_word)
        last = None
        while True:
            await edge
            row = [int(dut.state_code.value), *(h.value.to_signed() for h in self._codes)]
            if row != last:
                self.trace.append([self.trace_words, *row])
                last = row
            self.trace_codes.append(line_code(int(dut.pi_data_select.value),
                                              int(dut.pi_data_thermometer.value)))
            self.trace_frequency.append(dut.cdr.frequency.value.to_signed())
            self.trace_words += 1

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ck_word)
        dut.reg_address.value = address
        dut.reg_write_data.value = data & 0xFFFFFFFF
        dut.reg_write.value = 1
        await FallingEdge(dut.ck_word)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ck_word)
        dut.reg_address.value = address
        await FallingEdge(dut.ck_word)
        return int(dut.reg_read_data.value)

    async def words(self, count):
        await ClockCycles(self.dut.ck_word, count)

    async def wait_done(self, limit=MAX_WORDS, step=16):
        """Words until done rises, or None past the limit."""
        waited = 0
        while waited < limit:
            await ClockCycles(self.dut.ck_word, step)
            waited += step
            if self.dut.done.value == 1:
                return waited
        return None

    async def snapshot(self):
        status = await self.read(STATUS)
        out = {"status": status, "done": bool(status & 1), "locked": bool(status >> 4 & 1),
               "lock_timeout": bool(status >> 3 & 1), "state_timeout": bool(status >> 5 & 1),
               "coarse_fail": bool(status >> 6 & 1), "calibrated": bool(status >> 7 & 1),
               "state": status >> 8 & 15, "wait_timeout": bool(status >> 20 & 1),
               "cal_fail": bool(status >> 1 & 1), "h1_fail": bool(status >> 2 & 1),
               "cal_fail_slicers": {s: bool(status >> (12 + i) & 1) for i, s in enumerate(SLICERS)},
               "h1_fail_slicers": {s: bool(status >> (16 + i) & 1) for i, s in enumerate(SLICERS)},
               "cal_fail_ed": bool(status >> 21 & 1), "cdr_locked": bool(status >> 22 & 1),
               "cdr_timeout": bool(status >> 23 & 1)}
        out["trims"] = unpack(await self.read(TRIM))
        out["h1_codes"] = unpack(await self.read(H1))
        out["codes"] = unpack(await self.read(CODES))
        out["pins"] = {s: handle.value.to_signed() for s, handle in zip(SLICERS, self._codes)}
        out["code_ed"] = self.dut.code_ed.value.to_signed()
        out.update(await self.cdr())
        out["coarse"] = await self.read(COARSE)
        runs = await self.read(RUNS)
        out["run_lengths"] = {s: runs >> (8 * i) & 0xFF for i, s in enumerate(SLICERS)}
        out["counters"] = await self.counters()
        return out

    async def cdr(self):
        control = await self.read(CDR_CONTROL)
        status = await self.read(CDR_STATUS)
        return {"trim_ed": signed_byte(control >> 16 & 0xFF), "cdr_code": status & 63,
                "cdr_data_code": status >> 8 & 63, "cdr_frequency": (status >> 16) - (
                    1 << 16 if status >> 31 else 0),
                "cdr_offset": (control >> 12 & 15) - (16 if control >> 15 & 1 else 0)}

    async def counters(self):
        out = {"sync_errors": await self.read(SYNC_ERRORS), "words": await self.read(WORDS)}
        for s, address in zip(SLICERS, (ERRORS_PE, ERRORS_ME, ERRORS_PO, ERRORS_MO)):
            out[s] = await self.read(address)
        return out


def load_config():
    try:
        return json.loads(Path(os.environ["MOORI_RTL_CONFIG"]).read_text())
    except KeyError:
        raise RtlSimError("MOORI_RTL_CONFIG is not set") from None


def save_result(result):
    Path(os.environ["MOORI_RTL_RESULT"]).write_text(json.dumps(result, indent=1) + "\n")


def harness_delays(config):
    delays = config.get("delays") or {}
    return {"path_ps": delays.get("path_ps"), "apply_ps": delays.get("apply_ps")}


def analog_side(config):
    from moori.model import AnalogSide, ModelParams

    params = ModelParams.from_json(config["params"])
    return AnalogSide(params, pattern=config.get("pattern", "prbs7"), seed=config.get("seed", 1),
                      phase_s=config.get("phase_s"), stuck=config.get("stuck") or None,
                      idle_from=config.get("idle_from"), idle_until=config.get("idle_until"),
                      idle=config.get("idle", "zero"), swapped=config.get("swapped", False),
                      **(config.get("clock") or {}))


async def calibrate_once(bench, limit=CALIBRATION_WORDS, poll=8):
    """Start the sequencer, and read the trims once it has been through calibration."""
    await bench.write(CONTROL, START)
    seen, waited = False, 0
    while waited < limit:
        state = (await bench.read(STATUS)) >> 8 & 15
        if state == CALIBRATE_STATE:
            seen = True
        elif seen:
            status = await bench.read(STATUS)
            return {"timed_out": False, "trims": unpack(await bench.read(TRIM)),
                    "cal_fail_slicers": {s: bool(status >> (12 + i) & 1)
                                         for i, s in enumerate(SLICERS)}}
        await bench.words(poll)
        waited += poll + 2
    return {"timed_out": True}


async def start_bring_up(bench, pattern, invert=False):
    await bench.write(CONTROL, START | (PRBS31 if pattern == "prbs31" else 0)
                      | (INVERT if invert else 0))
    return await bench.wait_done(MAX_WORDS)


@cocotb.test()
async def bring_up(dut):
    """Reset, start, and the registers once done."""
    config = load_config()
    bench = Harness(dut, analog_side(config), seed=config.get("seed", 1),
                    **harness_delays(config))
    if config.get("trace"):
        cocotb.start_soon(bench.record())
    await bench.reset()
    checked = config.get("checked") or config.get("pattern", "prbs7")
    words = await start_bring_up(bench, checked, config.get("invert", False))
    done_word = len(bench.code_trace) if words is not None else None
    if words is not None and config.get("hold_words"):
        await bench.write(CONTROL, CLEAR | (PRBS31 if checked == "prbs31" else 0)
                          | (INVERT if config.get("invert") else 0))
        await bench.words(int(config["hold_words"]))
    result = await bench.snapshot()
    result["words_to_done"] = words
    result["pi_code_trace"] = bench.code_trace
    result["pi_edge_code_trace"] = bench.edge_code_trace
    result["pi_done_word"] = done_word
    result["sampling_phase_trace"] = bench.phase_trace
    result["search_word"] = bench.search_word
    result["lock_word"] = bench.lock_word
    result["lock_frequency"] = bench.lock_frequency
    if config.get("trace"):
        result["trace"] = bench.trace
        result["trace_words"] = bench.trace_words
        result["trace_codes"] = bench.trace_codes
        result["trace_frequency"] = bench.trace_frequency
    save_result(result)


@cocotb.test()
async def calibrations(dut):
    """Calibration alone, once for each parameter set, each with its own idle noise."""
    from moori.model import AnalogSide, ModelParams

    config = load_config()
    sides = [AnalogSide(ModelParams.from_json(path), seed=seed)
             for path, seed in zip(config["params_list"], config["seeds"])]
    bench = Harness(dut, sides[0])
    await bench.reset()
    out = []
    for side in sides:
        bench.analog = side
        out.append(await calibrate_once(bench))
    save_result({"calibrations": out})
