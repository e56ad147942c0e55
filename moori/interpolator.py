"""Phase interpolators on transistors: the phase table against code, and its figures."""

import json
import os
from pathlib import Path

import numpy as np

from moori import decode, measure, spice
from moori.bench import bench_main

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 125e-12
CODES = 64
STEP = PERIOD / CODES
QUADRATURE = PERIOD / 4
EDGE_OFFSET = 16                   # the edge interpolator runs a quarter period later
CLOCK_EDGE = 12e-12
SOURCE_DELAY = 100e-12
# The restore's coupling capacitors settle from the run's zero start through their feedback
# resistors, and six periods with 100 kohm left the first codes 0.9 ps early at ss 0 C.
SETTLE_PERIODS = 10
# Each code runs for one period. Its lines change while the slots of the code before stand at
# the same level, ahead of the falling transition that comes before the rising clock's own,
# so the unit that moves drives the same way from either slot and both transitions belong to
# the new code. At a quadrant's first code that is a quarter period earlier than elsewhere.
# The edge interpolator's slots are a quarter period later, and so are its lines. The sweep
# starts one code below its first window, because a code read after a step lands a little
# off the same code held from the start.
LINE_LEAD = 74.5e-12
SELECT_LAG = 6e-12                 # a select moves after the unit that leaves its slot
LINE_EDGE = 4e-12
# The last edge code's clock edge is read up to two periods after its transition starts, which
# comes LINE_LEAD after its change.
RUN_ON = 2.8 * PERIOD
TIME_STEP = 2e-12
# A code read right after a step lands 0.4 to 1.2 ps later than the same code held, by an
# amount that changes from code to code, so the lane also runs its lock code held. Over the
# last three periods of such a run the clocks move by under 0.05 ps.
HELD_PERIODS = 3
HELD_SPREAD = 0.2e-12
SLICER_INPUT_OFFSET = 0.02         # a small differential so every slicer decides cleanly
SLICER_INPUT_BELOW_VDD = 0.12      # the front end's output sits about this far below vdd
CELLS = ("phase_interpolator", "clock_buffer", "slicer", "select_latch", "retimer",
         "clock_divider", "edge_latch")
SOURCE = "schematic, phase-table run"


# Measurements

def _check_table(table, name):
    values = np.asarray(table, dtype=float)
    if values.shape != (CODES,):
        raise measure.MeasurementError(f"{name}: expected {CODES} values, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"{name}: holds values that are not numbers")
    return values


def code_delays(t, clock, mix, vdd, starts, source_delay=SOURCE_DELAY, period=PERIOD):
    """Delay in seconds from the source's rising ramp to the clock's rising vdd/2 crossing, one
    value per code, each reduced to [0, period).

    starts holds the time of the slot edge that begins each code's rising transition at the
    pins, and mix the differential mixing node. A code's clock edge is the first after the
    mixing node's first rising zero crossing after its start, which ties each edge to its own
    code however long the restore and buffer take. A code without either crossing is an
    error, because a stopped clock reads as no phase at all.
    """
    rising = measure.crossings(t, clock, vdd / 2, rising=True)
    mixed = measure.crossings(t, mix, 0.0, rising=True)
    delays = []
    for n, start in enumerate(starts):
        own = mixed[(mixed > start) & (mixed < start + period)]
        if len(own) == 0:
            raise measure.MeasurementError(f"the mixing node did not switch for code {n}")
        after = rising[(rising > own[0]) & (rising < own[0] + period)]
        if len(after) == 0:
            raise measure.MeasurementError(
                f"no rising clock edge after the mixing edge of code {n}")
        delays.append(float((after[0] - source_delay) % period))
    return np.array(delays)


def unwrap(delays, period=PERIOD):
    """The delays with whole periods added so that each lies within half a period of the one
    before, the first in [0, period)."""
    values = np.asarray(delays, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("the delays to unwrap are empty or not numbers")
    out = [values[0] % period]
    for value in values[1:]:
        turns = np.round((out[-1] - value) / period)
        out.append(value + turns * period)
    return np.array(out)


def steps(table, period=PERIOD):
    """Each code's step to the next, the last one being the wrap from code 63 to code 0."""
    values = _check_table(table, "steps")
    return np.append(np.diff(values), values[0] + period - values[-1])


def largest_step(table, period=PERIOD):
    return float(np.max(steps(table, period)))


def smallest_step(table, period=PERIOD):
    """Negative when the phase is not monotonic in the code."""
    return float(np.min(steps(table, period)))


def spacing_error(data, edge, period=PERIOD):
    """Largest |edge(c + 16) - data(c) - quarter period| over the codes, taken mod the period."""
    data = _check_table(data, "spacing data")
    edge = _check_table(edge, "spacing edge")
    errors = []
    for code in range(CODES):
        gap = edge[(code + EDGE_OFFSET) % CODES] - data[code] - period / 4
        errors.append(abs((gap + period / 2) % period - period / 2))
    return float(max(errors))


def transition_time(t, v, start, stop):
    """The faster of the rising and falling 10-90 % times within [start, stop), taken on the
    node's own swing there, since a slowed node need not reach the rails."""
    t, v = measure._check_wave(t, v, "transition")
    keep = (t >= start) & (t < stop)
    if np.count_nonzero(keep) < 4:
        raise measure.MeasurementError("the transition window holds too few points")
    tw, vw = t[keep], v[keep]
    low, high = float(vw.min()), float(vw.max())
    if high - low < 1e-3:
        raise measure.MeasurementError("the node does not switch within the window")
    ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
    times = []
    for rising in (True, False):
        first = measure.crossings(tw, vw, ten if rising else ninety, rising=rising)
        second = measure.crossings(tw, vw, ninety if rising else ten, rising=rising)
        for begin in first:
            after = second[second > begin]
            if len(after):
                times.append(float(after[0] - begin))
                break
    if not times:
        raise measure.MeasurementError("no whole transition within the window")
    return min(times)


SINGLE_PHASE_CODES = (0, 16, 32, 48)


def figures_of(data, edge, transition_s, power_w):
    return {
        "interp_largest_step_ps": max(largest_step(data), largest_step(edge)) * 1e12,
        "interp_smallest_step_ps": min(smallest_step(data), smallest_step(edge)) * 1e12,
        "interp_spacing_error_ps": spacing_error(data, edge) * 1e12,
        "interp_mixing_transition_ps": transition_s * 1e12,
        "interp_power_uw": power_w * 1e6,
    }


# Deck

def transition_starts(count=CODES, offset=0):
    """Pin time of the slot edge that begins the rising transition of window n's code."""
    first = SOURCE_DELAY + SETTLE_PERIODS * PERIOD
    return [first + n * PERIOD + QUADRATURE * ((n + offset) // 16) for n in range(count)]


def change_times(count=CODES, offset=0):
    """Times at which the lines step to each code, window n holding code n + offset."""
    return [start - LINE_LEAD - (QUADRATURE if (n + offset) % 16 == 0 else 0.0)
            for n, start in enumerate(transition_starts(count, offset))]


def _levels(code):
    return decode.phase_lines(code % CODES)


def _pwl(times, values):
    return "PWL(" + " ".join(f"{t:.5e} {v}" for t, v in zip(times, values)) + ")"


def line_waves(first, changes, until):
    """PWL text of every select and thermometer line, keyed by line name, for an interpolator
    that starts at code `first` and moves to each (time, code) of changes in turn."""
    out = {}
    for name in decode.PHASE_LINES:
        lag = SELECT_LAG if name.startswith("s") else 0.0
        times, values = [0.0], [_levels(first)[name]]
        for change, code in changes:
            level = _levels(code)[name]
            if level != values[-1]:
                times += [change + lag, change + lag + LINE_EDGE]
                values += [values[-1], level]
        times.append(max(until, times[-1] + PERIOD))
        values.append(values[-1])
        out[name] = _pwl(times, ["{vdd}" if v else "0" for v in values])
    return out


def slot_change(slot_edge, code):
    """When the lines must move for a code whose rising transition begins at slot_edge."""
    return slot_edge - LINE_LEAD - (QUADRATURE if code % 16 == 0 else 0.0)


def line_sources(prefix, offset, count=CODES):
    """Select and thermometer sources stepping the code up by one a period, from the code
    below offset during the settling to offset + count, one past the last window read.

    A change couples a little into the mixing node of the code before, whose crossing comes
    after it, so the last code read is followed by a change like every other.
    """
    changes = list(zip(change_times(count + 1, offset), range(offset, offset + count + 1)))
    waves = line_waves(offset - 1, changes, changes[-1][0] + 4 * PERIOD)
    return "".join(f"V{prefix}{name} {prefix}{name} 0 {wave}\n" for name, wave in waves.items())


def held_sources(prefix, code):
    return "".join(f"V{prefix}{name} {prefix}{name} 0 {'{vdd}' if level else 0}\n"
                   for name, level in _levels(code).items())


def _interpolator(prefix, out_p, out_n, supply):
    pins = " ".join(f"{prefix}{name}" for name in decode.PHASE_LINES)
    return (f"Xpi_{prefix} ckip ckin ckqp ckqn {pins} {out_p} {out_n} {supply} 0 "
            "phase_interpolator\n")


def _wires(nets):
    return "".join(f"Cw_{n} {n} 0 {{wire_ff*cap_scale*1f}}\n" for n in nets)


def data_load():
    """The data clock buffer with its load in rx_slice: four slicers, both select latches,
    both retimers and the divider. The demux hangs on the divider's outputs alone."""
    return ("Xclk_d dp dn ck ckb vdd 0 clock_buffer\n"
            "Xspe sp sn ck pe_p pe_n ipe_p ipe_n vdd 0 slicer\n"
            "Xsme sp sn ck me_p me_n ime_p ime_n vdd 0 slicer\n"
            "Xspo sp sn ckb po_p po_n ipo_p ipo_n vdd 0 slicer\n"
            "Xsmo sp sn ckb mo_p mo_n imo_p imo_n vdd 0 slicer\n"
            "Xsle pe_p pe_n me_p me_n qo qob ck qe qeb vdd 0 select_latch\n"
            "Xslo po_p po_n mo_p mo_n qe qeb ckb qo qob vdd 0 select_latch\n"
            "Xrt_e qe ck ckb re vdd 0 retimer\n"
            "Xrt_o qo ckb ck ro vdd 0 retimer\n"
            "Xdiv ck ckb rstb ck4e ck4eb ck4o ck4ob ck2 ck2b ck2_logic vdd 0 clock_divider\n"
            + _wires(["dp", "dn", "ck", "ckb", "pe_p", "pe_n", "me_p", "me_n", "po_p", "po_n",
                      "mo_p", "mo_n", "ipe_p", "ipe_n", "ime_p", "ime_n", "ipo_p", "ipo_n",
                      "imo_p", "imo_n", "qe", "qeb", "qo", "qob", "re", "ro", "ck4e", "ck4eb",
                      "ck4o", "ck4ob", "ck2", "ck2b", "ck2_logic"]))


def edge_load():
    """The edge clock buffer with its load in rx_slice: the edge slicer, the edge latch and the
    retimer of the edge stream. Its demux hangs on the data divider's outputs."""
    return ("Xclk_e ep en cke ckeb vdd 0 clock_buffer\n"
            "Xsed sp sn cke ed_p ed_n ied_p ied_n vdd 0 slicer\n"
            "Xel ed_p ed_n cke qed vdd 0 edge_latch\n"
            "Xrt_ed qed cke ckeb red vdd 0 retimer\n"
            + _wires(["ep", "en", "cke", "ckeb", "ed_p", "ed_n", "ied_p", "ied_n", "qed", "red"]))


def deck(corner, cells, count=CODES, held=None):
    """Both interpolators on the bench's quadrature clocks, the data one from code 0 and the
    edge one from code 16, each stepping one code a period, or each held at one code (data
    code `held`, edge code 16 on) for HELD_PERIODS after the settling. Returns the deck and
    its stop."""
    if held is None:
        stop = change_times(count, EDGE_OFFSET)[-1] + RUN_ON
        lines = line_sources("d", 0, count) + line_sources("e", EDGE_OFFSET, count)
    else:
        stop = SOURCE_DELAY + (SETTLE_PERIODS + HELD_PERIODS + 1) * PERIOD
        lines = held_sources("d", held) + held_sources("e", held + EDGE_OFFSET)
    width = PERIOD / 2 - CLOCK_EDGE
    clocks = ""
    for name, delay, high in (("ckip", SOURCE_DELAY, True), ("ckin", SOURCE_DELAY, False),
                              ("ckqp", SOURCE_DELAY + QUADRATURE, True),
                              ("ckqn", SOURCE_DELAY + QUADRATURE, False)):
        levels = "0 {vdd}" if high else "{vdd} 0"
        clocks += (f"V{name} {name}_src 0 PULSE({levels} {delay:.5e} {CLOCK_EDGE:.5e} "
                   f"{CLOCK_EDGE:.5e} {width:.5e} {PERIOD:.5e})\nR{name} {name}_src {name} 50\n")
    vectors = ["v(ck)", "v(cke)", "v(xpi_d.mix_p,xpi_d.mix_n)", "v(xpi_e.mix_p,xpi_e.mix_n)",
               "v(xpi_d.mix_p)", "v(xpi_e.mix_p)", "pi_current"]
    return (corner.header + cells + "\n"
            + "Vdd vdd 0 {vdd}\nVpi vpi 0 {vdd}\nVrstb rstb 0 0\n"
            + f"Vsp sp 0 {{vdd-{SLICER_INPUT_BELOW_VDD}+{SLICER_INPUT_OFFSET / 2}}}\n"
            + f"Vsn sn 0 {{vdd-{SLICER_INPUT_BELOW_VDD}-{SLICER_INPUT_OFFSET / 2}}}\n"
            + clocks
            + lines
            + _interpolator("d", "dp", "dn", "vpi") + _interpolator("e", "ep", "en", "vpi")
            + data_load() + edge_load()
            + _wires(["ckip", "ckin", "ckqp", "ckqn", "sp", "sn", "rstb"]
                     + [f"{p}{n}" for p in "de" for n in decode.PHASE_LINES])
            # A 2 ps ceiling moved the steps by at most 0.1 ps against 1 ps in a 20-code run at
            # tt and took a quarter off its CPU.
            + ".options klu\n"
            + ".save v(ck) v(cke) v(xpi_d.mix_p) v(xpi_d.mix_n) v(xpi_e.mix_p) v(xpi_e.mix_n)"
            + " i(vpi)\n"
            + f".tran {TIME_STEP:.3g} {stop:.5e} uic\n"
            + ".control\nset wr_singlescale\noption interp\nrun\nlet pi_current = -i(vpi)\n"
            + f"wrdata wave.txt {' '.join(vectors)}\necho {spice.DONE_MARK}\n.endc\n.end\n"), stop


def cells_netlist(cells=CELLS):
    """The leaves: signoff's netlist when it gave one, else the project's own files."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    parts = []
    for cell in cells:
        path = ROOT / "circuits" / f"{cell}.sp"
        if not path.is_file():
            raise spice.SimulationError(f"leaf {cell} has no netlist at {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def measure_interpolators(corner, cells, folder):
    """Run the bench deck and return (table, figures)."""
    folder = Path(folder)
    text, stop = deck(corner, cells)
    spice.run(text, folder, "interpolator")
    wave = spice.read_wrdata(folder / "wave.txt", ["ck", "cke", "mix_d", "mix_e", "node_d",
                                                   "node_e", "current"], until=stop)
    t = wave["time"]
    data_starts = transition_starts()
    edge_starts = transition_starts(CODES, EDGE_OFFSET)
    data = unwrap(code_delays(t, wave["ck"], wave["mix_d"], corner.vdd, data_starts))
    # window n holds edge code n + 16
    edge = unwrap(np.roll(code_delays(t, wave["cke"], wave["mix_e"], corner.vdd, edge_starts),
                          EDGE_OFFSET))

    # Each window holds its code's falling and rising transitions. The node slews fastest
    # where one phase drives it alone, so the transition time is taken at those codes. At the
    # middle codes it swings less, and its own 10-90 % time reads shorter though it is slower.
    transitions = {}
    for name, starts, offset in (("node_d", data_starts, 0),
                                 ("node_e", edge_starts, EDGE_OFFSET)):
        for n, start in enumerate(starts):
            code = (n + offset) % CODES
            transitions[name, code] = transition_time(t, wave[name], start - PERIOD / 2,
                                                      start + PERIOD / 2)
    transition = min(transitions[name, code] for name in ("node_d", "node_e")
                     for code in SINGLE_PHASE_CODES)
    span = (t >= data_starts[0] - PERIOD) & (t <= data_starts[-1])
    if np.count_nonzero(span) < 2:
        raise measure.MeasurementError("the supply current holds no points in the code windows")
    current = np.trapezoid(wave["current"][span], t[span]) / (t[span][-1] - t[span][0])
    power = float(current * corner.vdd)

    table = {"corner": corner.name, "source": SOURCE,
             "data_ps": [round(float(v) * 1e12, 4) for v in data],
             "edge_ps": [round(float(v) * 1e12, 4) for v in edge]}
    figures = figures_of(data, edge, transition, power)
    figures["interp_mixing_transition_any_code_ps"] = min(transitions.values()) * 1e12
    return table, figures


def held_delay(t, clock, vdd, after, source_delay=SOURCE_DELAY, period=PERIOD):
    """Delay in seconds from the source's rising ramp to a held clock's rising vdd/2
    crossings after `after`, in [0, period), as the mean of the last HELD_PERIODS edges.

    A clock still moving by more than HELD_SPREAD over those edges has not settled, and fails.
    """
    rising = measure.crossings(t, clock, vdd / 2, rising=True)
    rising = rising[rising > after]
    if len(rising) < HELD_PERIODS:
        raise measure.MeasurementError(
            f"the held clock rose {len(rising)} times, fewer than {HELD_PERIODS}")
    delays = (rising[-HELD_PERIODS:] - source_delay) % period
    delays = delays[0] + (delays - delays[0] + period / 2) % period - period / 2
    if np.ptp(delays) > HELD_SPREAD:
        raise measure.MeasurementError(
            f"the held clock moved by {np.ptp(delays) * 1e12:.3f} ps over its last edges")
    return float(np.mean(delays) % period)


def measure_held(corner, cells, folder, code):
    """Held delays (s) of the data interpolator at `code` and of the edge one 16 codes on."""
    folder = Path(folder)
    text, stop = deck(corner, cells, held=code)
    spice.run(text, folder, "held")
    wave = spice.read_wrdata(folder / "wave.txt", ["ck", "cke", "mix_d", "mix_e", "node_d",
                                                   "node_e", "current"], until=stop)
    settled = SOURCE_DELAY + SETTLE_PERIODS * PERIOD
    return (held_delay(wave["time"], wave["ck"], corner.vdd, settled),
            held_delay(wave["time"], wave["cke"], corner.vdd, settled))


def held_table(table, code, data_s, edge_s, period=PERIOD):
    """The table moved as a whole so that data code `code` and edge code `code` + 16 read their
    held delays. Returns (table, data shift, edge shift), shifts in seconds, each within half
    a period."""
    out = dict(table)
    shifts = []
    for key, index, held in (("data_ps", code % CODES, data_s),
                             ("edge_ps", (code + EDGE_OFFSET) % CODES, edge_s)):
        values = np.asarray(_check_table(table[key], key), dtype=float)
        shift = (held * 1e12 - values[index] + period * 1e12 / 2) % (period * 1e12) \
            - period * 1e12 / 2
        out[key] = [round(float(v + shift), 4) for v in values]
        shifts.append(shift * 1e-12)
    return out, shifts[0], shifts[1]


def write_table(table, path):
    Path(path).write_text(json.dumps(table, indent=1) + "\n")


def main(argv=None):
    def figures_of(corner, folder, args, overrides):
        table, figures = measure_interpolators(corner, cells_netlist(), folder)
        write_table(table, folder / "phase_table.json")
        return figures

    return bench_main("interpolator", figures_of, argv, __doc__,
                      errors=(measure.MeasurementError,))
