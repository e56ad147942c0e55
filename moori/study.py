"""Runs of the wire-load study, the tolerance runs and the margin scan, and the study's page."""

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from moori import spice

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss", "ff")
LOADS_FF = (0.15, 0.30)
BENCHES = ("lane", "slicer", "frontend", "timing", "offset")

# Longest first, so the pool doesn't end on one lone lane
OFFSET_WORKERS = 4
COST_ORDER = ("offset", "lane", "timing", "frontend", "slicer")

DECKS = {"slicer": "benches/slicer.sp", "frontend": "benches/frontend.sp"}

# Figures each bench must print for the page
NEEDED = {
    "lane": ("prbs_errors", "prbs_bits", "eye_height_mv", "eye_width_ui", "latency_ui",
             "energy_pj_per_bit", "ck2_to_d_min_ps", "ck2_to_d_max_ps", "model_eye_height_mv",
             "model_eye_width_ui", "model_eye_error_pct", "ber_log10", "training_failures",
             "cpu_s"),
    "slicer": ("resolve_ps", "resolve_10mv_ps", "dac_step_mv", "dac_reach_mv"),
    "frontend": ("peak_gain", "noise_mv", "idle_residual_mv", "stage1_load_drop_mv",
                 "stage2_load_drop_mv", "stage1_pair_vds_mv", "stage2_pair_vds_mv",
                 "stage1_tail_vds_mv", "stage2_tail_vds_mv"),
    "timing": ("margin_ps", "loop_slack_ps", "cpu_s"),
    "offset": ("residual_mv", "before_trim_mv", "rtl_disagreements", "cpu_s"),
}
TOLERANCE_NEEDED = ("prbs_errors", "prbs_bits", "eye_height_mv", "eye_width_ui", "latency_ui")

# Tolerance runs: lane options away from the nominal transmitter, supply and clock
TOLERANCES = {
    "common_mode_0v40": ("transmitter common mode 0.40 V", (("common-mode", 0.40),)),
    "common_mode_0v50": ("transmitter common mode 0.50 V", (("common-mode", 0.50),)),
    "ripple_20mvpp": ("20 mVpp supply ripple at 500 MHz", (("ripple-mvpp", 20.0),)),
    "duty_45": ("clock duty 45 %", (("duty", 0.45),)),
    "duty_55": ("clock duty 55 %", (("duty", 0.55),)),
}
TOLERANCE_CORNERS = ("ss", "ff")

_NAME = r"[A-Za-z_][A-Za-z0-9_]*"
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_ASSIGNMENT = re.compile(rf"^\s*({_NAME})\s*=\s*(.*?)\s*$")


class StudyError(RuntimeError):
    """A run that failed or printed less than the study needs."""


# Printed figures

def _number(text, name, where):
    if not _NUMBER.fullmatch(text):
        raise StudyError(f"{where}: '{name} = {text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise StudyError(f"{where}: {name} is not finite")
    return value


def parse_printed(text, where="output"):
    """Figures from a command bench's standard output, every line 'name = number'.

    Any other line, a value that is not a finite number, or a name printed twice fails,
    because such output means the bench did not finish the way it should.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        found = _ASSIGNMENT.match(line)
        if not found:
            raise StudyError(f"{where}:{number}: '{line.strip()}' is not a figure")
        name, value = found.groups()
        if name in figures:
            raise StudyError(f"{where}:{number}: {name} is printed twice")
        figures[name] = _number(value, name, f"{where}:{number}")
    return figures


def parse_log(text, wanted, where="log"):
    """The wanted figures from an ngspice log, the last print of each winning.

    A wanted name followed by '=' and no number fails, as a run that printed a void does.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        found = _ASSIGNMENT.match(line)
        if found and found.group(1) in wanted:
            value = found.group(2).split()[0] if found.group(2) else ""
            figures[found.group(1)] = _number(value, found.group(1), f"{where}:{number}")
    return figures


def require(figures, wanted, where):
    missing = [w for w in wanted if w not in figures]
    if missing:
        raise StudyError(f"{where} printed no {', '.join(missing)}")
    return figures


# Jobs

@dataclass(frozen=True)
class Job:
    bench: str
    corner: str
    wire_ff: float = 0.15
    options: tuple = ()        # (lane option, value) pairs
    tag: str = ""

    @property
    def name(self):
        name = f"{self.bench}_{self.corner}_w{self.wire_ff:.2f}"
        return f"{name}_{self.tag}" if self.tag else name

    def folder(self, top):
        return Path(top).resolve() / self.name

    def command(self, top):
        """The command line of a command bench, or None for a plain deck."""
        python = sys.executable
        common = ["--corner", self.corner, "--wire-ff", f"{self.wire_ff:g}",
                  "--folder", str(self.folder(top))]
        if self.bench == "lane":
            extra = [x for option, value in self.options for x in (f"--{option}", f"{value:g}")]
            return [python, str(ROOT / "benches" / "study.py"), "lane"] + common + extra
        if self.options:
            raise StudyError(f"{self.name}: only the lane takes stress options")
        if self.bench == "timing":
            return [python, str(ROOT / "benches" / "timing.py")] + common
        # The offset bench's 32 draws would hold one slot for an hour at tt and ff, where it
        # steps at 1 ps, so it takes OFFSET_WORKERS processes of its own.
        if self.bench == "offset":
            return ([python, str(ROOT / "benches" / "offset.py")] + common
                    + ["--workers", str(OFFSET_WORKERS)])
        if self.bench in DECKS:
            return None
        raise StudyError(f"no bench named {self.bench}")


@dataclass
class Result:
    job: Job
    folder: str
    command: str
    figures: dict = field(default_factory=dict)

    def record(self):
        return {"bench": self.job.bench, "corner": self.job.corner, "wire_ff": self.job.wire_ff,
                "options": {k: v for k, v in self.job.options}, "tag": self.job.tag,
                "folder": self.folder, "command": self.command, "figures": self.figures}


def bench_environment():
    """Our environment without signoff's, so every bench builds its own corner header."""
    return {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}


def cells_netlist():
    from moori import lane
    parts = []
    for leaf in lane.LEAVES:
        path = ROOT / "circuits" / f"{leaf}.sp"
        if not path.is_file():
            raise StudyError(f"leaf {leaf} has no netlist at {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def run_deck(job, top):
    """A plain bench deck with our header at the job's corner and load, and our own cells."""
    folder = job.folder(top)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    (folder / "cells.sp").write_text(cells_netlist())
    title, body = (ROOT / DECKS[job.bench]).read_text().split("\n", 1)
    header = spice.header(job.corner, wire_ff=job.wire_ff)
    (folder / "run.sp").write_text(f"{title} ({job.name})\n{header}.include cells.sp\n{body}")
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, env=bench_environment())
    text = proc.stdout + proc.stderr
    log = folder / "run.log"
    log.write_text(text)
    lowered = text.lower()
    bad = [f for f in spice._FAILURES if f in lowered]
    if proc.returncode != 0 or bad or "error" in lowered:
        raise StudyError(f"{job.name} failed (exit {proc.returncode}"
                         f"{', ' + ', '.join(bad) if bad else ''}); see {log}")
    figures = parse_log(text, NEEDED[job.bench], str(log))
    return require(figures, NEEDED[job.bench], str(log))


def run_command(job, top, wanted):
    folder = job.folder(top)
    folder.mkdir(parents=True, exist_ok=True)
    command = job.command(top)
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=bench_environment())
    (folder / "stdout.txt").write_text(proc.stdout)
    (folder / "stderr.txt").write_text(proc.stderr)
    if proc.returncode != 0:
        last = proc.stderr.strip().splitlines()[-1:] or ["no message"]
        raise StudyError(f"{job.name} failed (exit {proc.returncode}): {last[0]}; "
                         f"see {folder / 'stderr.txt'}")
    figures = parse_printed(proc.stdout, str(folder / "stdout.txt"))
    return require(figures, wanted, f"{job.name} ({folder / 'stdout.txt'})")


def shell_line(command):
    return " ".join(str(Path(c).relative_to(ROOT)) if str(c).startswith(str(ROOT)) else str(c)
                    for c in command)


def run_job(job, top, wanted=None):
    wanted = NEEDED[job.bench] if wanted is None else wanted
    command = job.command(top)
    if command is None:
        figures = run_deck(job, top)
        line = f"ngspice -b run.sp in {shell_line([job.folder(top)])}"
    else:
        figures = run_command(job, top, wanted)
        line = shell_line(command)
    return Result(job, shell_line([job.folder(top)]), line, figures)


def run_all(jobs, top, workers, wanted=None, report=print):
    """Every job in a pool of threads, each job one ngspice process at a time.

    A failed job doesn't stop the others, which are costly, but any failure fails the whole.
    """
    if workers < 1:
        raise StudyError("the pool needs one worker at least")
    jobs = sorted(jobs, key=lambda j: COST_ORDER.index(j.bench))
    results, failures = [], []

    def one(job):
        try:
            result = run_job(job, top, wanted)
            report(f"done {job.name}")
            return result
        except (StudyError, spice.SimulationError, OSError) as exc:
            report(f"FAILED {job.name}: {exc}")
            return exc

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for job, outcome in zip(jobs, pool.map(one, jobs)):
            (failures if isinstance(outcome, Exception) else results).append((job, outcome))
    if failures:
        lines = "\n".join(f"  {job.name}: {exc}" for job, exc in failures)
        raise StudyError(f"{len(failures)} of {len(jobs)} runs failed:\n{lines}")
    return [r for _, r in results]


def wire_jobs(benches=BENCHES, corners=CORNERS, loads=LOADS_FF):
    return [Job(b, c, w) for b in benches for c in corners for w in loads]


def tolerance_jobs(corners=TOLERANCE_CORNERS):
    return [Job("lane", c, 0.15, options, tag) for c in corners
            for tag, (_, options) in TOLERANCES.items()]


def write_results(path, results, what, command):
    data = {"what": what, "made_by": command,
            "runs": [r.record() for r in results]}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def read_results(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as exc:
        raise StudyError(f"{path}: {exc.strerror}") from None
    except json.JSONDecodeError as exc:
        raise StudyError(f"{path} is not valid JSON: {exc}") from None
    if not isinstance(data, dict) or not isinstance(data.get("runs"), list):
        raise StudyError(f"{path} holds no list of runs")
    return data


def find_run(data, bench, corner, wire_ff, tag="", where="results"):
    found = [r for r in data["runs"] if r.get("bench") == bench and r.get("corner") == corner
             and math.isclose(r.get("wire_ff", -1), wire_ff) and r.get("tag", "") == tag]
    if len(found) != 1:
        name = Job(bench, corner, wire_ff, (), tag).name
        raise StudyError(f"{where} holds {len(found)} runs named {name}, not one")
    return found[0]


# The page

@dataclass(frozen=True)
class Row:
    bench: str
    key: str
    label: str
    source: str
    form: str = "{:.1f}"


SCHEMATIC = "schematic"
MODEL = "model"
ROWS = (
    Row("lane", "eye_height_mv", "inner eye height (mV)", SCHEMATIC),
    Row("lane", "eye_width_ui", "eye width (UI)", SCHEMATIC, "{:.3f}"),
    Row("lane", "prbs_errors", "PRBS7 errors", SCHEMATIC, "{:.0f}"),
    Row("lane", "prbs_bits", "bits compared", SCHEMATIC, "{:.0f}"),
    Row("lane", "latency_ui", "latency to the capture edge (UI)", SCHEMATIC, "{:.2f}"),
    Row("lane", "energy_pj_per_bit", "energy (pJ/bit)", SCHEMATIC, "{:.3f}"),
    Row("lane", "ck2_to_d_min_ps", "ck2_logic rising to d, shortest (ps)", SCHEMATIC),
    Row("lane", "ck2_to_d_max_ps", "ck2_logic rising to d, longest (ps)", SCHEMATIC),
    Row("lane", "model_eye_height_mv", "model eye height (mV)", MODEL),
    Row("lane", "model_eye_width_ui", "model eye width (UI)", MODEL, "{:.3f}"),
    Row("lane", "model_eye_error_pct", "model eye height error (%)", "model against schematic"),
    Row("lane", "ber_log10", "error-rate estimate (log10)", MODEL),
    Row("lane", "training_failures", "slicers not trained", "logic on the model", "{:.0f}"),
    Row("slicer", "resolve_ps", "resolve time at 20 mV (ps)", SCHEMATIC),
    Row("slicer", "resolve_10mv_ps", "resolve time at 10 mV (ps)", SCHEMATIC),
    Row("slicer", "dac_step_mv", "DAC step (mV)", SCHEMATIC, "{:.2f}"),
    Row("slicer", "dac_reach_mv", "DAC reach (mV)", SCHEMATIC),
    Row("frontend", "peak_gain", "peak gain", SCHEMATIC, "{:.2f}"),
    Row("frontend", "noise_mv", "noise at the slicer input (mV rms)", SCHEMATIC, "{:.2f}"),
    Row("frontend", "idle_residual_mv", "idle residual (mV)", SCHEMATIC, "{:.2g}"),
    Row("frontend", "stage1_load_drop_mv", "stage 1 load drop (mV)", SCHEMATIC),
    Row("frontend", "stage2_load_drop_mv", "stage 2 load drop (mV)", SCHEMATIC),
    Row("frontend", "stage1_pair_vds_mv", "stage 1 pair VDS (mV)", SCHEMATIC),
    Row("frontend", "stage2_pair_vds_mv", "stage 2 pair VDS (mV)", SCHEMATIC),
    Row("frontend", "stage1_tail_vds_mv", "stage 1 tail VDS (mV)", SCHEMATIC),
    Row("frontend", "stage2_tail_vds_mv", "stage 2 tail VDS (mV)", SCHEMATIC),
    Row("timing", "margin_ps", "timing margin (ps)", SCHEMATIC),
    Row("timing", "worst_setup_ps", "worst setup margin (ps)", SCHEMATIC),
    Row("timing", "worst_hold_ps", "worst hold margin (ps)", SCHEMATIC),
    Row("timing", "loop_slack_ps", "unrolled tap loop slack (ps)", SCHEMATIC),
    Row("offset", "residual_mv", "residual offset after trim (mV)", SCHEMATIC),
    Row("offset", "before_trim_mv", "offset before trim (mV)", SCHEMATIC),
    Row("offset", "rtl_disagreements", "draws where the RTL trim disagrees", "logic on the model",
        "{:.0f}"),
)

SECTIONS = {
    "lane": ("Lane", "The lane bench at each corner and load: block runs, the model, training "
             "in Icarus, then PRBS7 through the channel and the transistor slice with the "
             "trained codes and the seed-1 mismatch draw."),
    "slicer": ("Slicer", "The slicer testbench deck: one slicer with its DAC and select latch, "
               "fed at the front end's own common mode."),
    "frontend": ("Front end", "The front-end testbench deck: rx_term and both CTLE stages into "
                 "the four slicer inputs."),
    "timing": ("Timing", "The timing bench: setup and hold margins from the select latches "
               "through the demux tree, and the unrolled tap's loop slack."),
    "offset": ("Offset trim", "The offset bench: 32 fixed-seed mismatch draws, each trimmed "
               "by the calibration's own search on transistors."),
}


def derived(bench, figures, where):
    """Printed figures plus the worst setup and hold of the timing bench's stages."""
    out = dict(figures)
    if bench == "timing":
        for kind in ("setup", "hold"):
            values = [v for k, v in figures.items() if k.endswith(f"_{kind}_ps")]
            if not values:
                raise StudyError(f"{where} holds no stage {kind} margin")
            out[f"worst_{kind}_ps"] = min(values)
    return out


def figure_of(data, bench, corner, wire_ff, key, where):
    run = find_run(data, bench, corner, wire_ff, where=where)
    figures = derived(bench, run.get("figures", {}), f"{where} {run.get('folder')}")
    if key not in figures:
        raise StudyError(f"{where}: the {bench} run at {corner}, {wire_ff:g} fF has no {key}")
    value = figures[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where}: {bench} {key} at {corner}, {wire_ff:g} fF is {value!r}")
    return float(value)


def _list_table(header, rows, indent="   "):
    lines = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"{indent}* - {row[0]}")
        lines += [f"{indent}  - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def _change(row, before, after):
    text = row.form.replace("{:", "{:+").format(after - before)
    return row.form.format(0.0) if float(text) == 0 else text


def wire_table(data, bench, where="wire study"):
    rows = []
    for row in (r for r in ROWS if r.bench == bench):
        for corner in CORNERS:
            low, high = (figure_of(data, bench, corner, w, row.key, where) for w in LOADS_FF)
            rows.append([row.label, row.source, corner, row.form.format(low),
                         row.form.format(high), _change(row, low, high)])
    header = ["figure", "from", "corner", f"{LOADS_FF[0]:.2f} fF", f"{LOADS_FF[1]:.2f} fF",
              "change"]
    return _list_table(header, rows)


def tolerance_table(wire, tolerances):
    rows = []
    for corner in TOLERANCE_CORNERS:
        nominal = find_run(wire, "lane", corner, LOADS_FF[0], where="wire study")
        runs = [("nominal", nominal)]
        runs += [(TOLERANCES[tag][0], find_run(tolerances, "lane", corner, LOADS_FF[0], tag,
                                               where="tolerance runs")) for tag in TOLERANCES]
        for condition, run in runs:
            figures = run.get("figures", {})
            missing = [k for k in TOLERANCE_NEEDED if k not in figures]
            if missing:
                raise StudyError(f"the lane run in {run.get('folder')} has no "
                                 f"{', '.join(missing)}")
            rows.append([condition, corner, f"{figures['prbs_errors']:.0f}",
                         f"{figures['prbs_bits']:.0f}", f"{figures['eye_height_mv']:.1f}",
                         f"{figures['eye_width_ui']:.3f}", f"{figures['latency_ui']:.2f}"])
    return _list_table(["condition", "corner", "errors", "bits", "eye height (mV)",
                        "eye width (UI)", "latency (UI)"], rows)


def _span(data, bench, key):
    changes = [figure_of(data, bench, c, LOADS_FF[1], key, "wire study")
               - figure_of(data, bench, c, LOADS_FF[0], key, "wire study") for c in CORNERS]
    return min(changes), max(changes)


def _signed(value):
    text = f"{value:+.1f}"
    return "0.0" if float(text) == 0 else text


def summary(data):
    """One generated paragraph on the largest moves, so the page never needs editing by hand."""
    parts = []
    for bench, key, what, unit in (("lane", "eye_height_mv", "the inner eye height", "mV"),
                                   ("timing", "margin_ps", "the timing margin", "ps"),
                                   ("timing", "loop_slack_ps", "the loop slack", "ps"),
                                   ("slicer", "resolve_ps", "the resolve time at 20 mV", "ps")):
        low, high = (_signed(x) for x in _span(data, bench, key))
        parts.append(f"{what} by {low if low == high else f'{low} to {high}'} {unit}")
    errors = [(c, figure_of(data, "lane", c, LOADS_FF[1], "prbs_errors", "wire study"),
               figure_of(data, "lane", c, LOADS_FF[1], "prbs_bits", "wire study")) for c in CORNERS]
    failing = [f"{e:.0f} in {b:.0f} bits at {c}" for c, e, b in errors if e > 0]
    text = ("Doubling every wire load moves " + ", ".join(parts[:-1]) + " and " + parts[-1]
            + " over the four corners. ")
    if failing:
        text += "With doubled wire the lane made errors: " + ", ".join(failing) + "."
    else:
        bits = min(b for _, _, b in errors)
        text += (f"With doubled wire the lane made no error at any corner (at least {bits:.0f} "
                 "bits compared at each).")
    return text


def _wrap(text, width=100):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return "\n".join(lines + [line]) + "\n"


def wire_page(wire, tolerances, wire_name="build/study/wire.json",
              tolerance_name="build/study/tolerances.json"):
    """The study's reStructuredText page from the two result files."""
    out = [f".. Generated by make wire-study (benches/study.py) from {wire_name} and "
           f"{tolerance_name}.\n\n",
           "Wire-load study\n===============\n\n"]
    out.append(_wrap(
        "Nothing analog is drawn on ASAP7, so every local net of the schematic carries an "
        "estimated wire load of 0.15 fF (scaled by the corner's capacitor spread). The study "
        "doubles it to 0.30 fF on every net at once and reruns each bench, to show how much "
        "each margin depends on that estimate. This page is generated by ``make wire-study`` "
        f"(``benches/study.py``) from ``{wire_name}`` and ``{tolerance_name}``."))
    out.append("\n" + _wrap(
        "Each bench ran at tt, ss_cold, ss and ff with wire_ff at 0.15 and 0.30 fF, one run "
        "folder per run under build/study/ and one ngspice process at a time in each run. The "
        "timing and offset benches ran as commands with ``--wire-ff``. The lane ran as "
        "``benches/study.py lane``, which is the lane bench with its four slicer block runs "
        "taken one after another instead of side by side. The slicer and front-end decks ran "
        "with our own corner header and cells, as the crossed-corner sweep runs them. The "
        "exact command of every run is in the result file."))
    out.append("\n" + _wrap(
        "Figures marked schematic come from ngspice on the ASAP7 models with junction areas. "
        "Figures marked model come from the link model fed by the same lane run's block runs. "
        "The lane bench does the model bench's whole work (block runs, model and training) "
        "before its transistor lane, so no model bench was run separately. The error-rate "
        "estimate assumes 1 mV rms noise and 1 ps rms jitter, and a lane proves no low error "
        "rate, so its errors are counts in the bits compared."))
    out.append("\n" + _wrap(summary(wire)))
    for bench in BENCHES:
        title, text = SECTIONS[bench]
        out.append(f"\n{title}\n{'-' * len(title)}\n\n" + _wrap(text) + "\n")
        out.append(wire_table(wire, bench))
    out.append("\nTolerance runs\n--------------\n\n")
    out.append(_wrap(
        "The lane also ran at ss and ff with the nominal wire load and one condition moved at a "
        "time: the transmitter's common mode 50 mV either side of its 0.45 V, a 20 mVpp ripple "
        "at 500 MHz on the supply, and the 8 GHz clock's duty cycle at 45 and 55 %. The common "
        "mode reaches the block runs and training too, while the ripple and the duty cycle "
        "apply to the transistor lane alone, after training at the nominal condition. The "
        "nominal rows are the wire study's lane runs at 0.15 fF. All figures are from the "
        "schematic, made by ``make tolerances``."))
    out.append("\n" + tolerance_table(wire, tolerances))
    return "".join(out)


# One lane run for a pool

def lane_main(argv=None):
    from functools import partial
    from moori import dacstep, lane

    # The lane's block runs bisect the four slicers side by side. We take them one after
    # another, so that a job is one ngspice process and the pool's size counts processes.
    dacstep.slicer_offsets = partial(dacstep.slicer_offsets, workers=1)
    return lane.main(argv)


# The margin scan

SCAN_CORNERS = ("ss", "tt")
SCAN_FIRST_PS = (0.0, -10.0, 10.0, -20.0, 20.0)
SCAN_STEP_PS = 10.0
SCAN_MOST_PER_SIDE = 5
SCAN_NEEDED = ("prbs_errors", "prbs_bits", "sampling_phase_ps", "code_pe", "code_me",
               "code_po", "code_mo")


def scan_job(corner, shift_ps):
    return Job("lane", corner, LOADS_FF[0], (("phase-shift-ps", float(shift_ps)),),
               f"shift_{shift_ps:+g}")


def next_shifts(errors, step=SCAN_STEP_PS, most=SCAN_MOST_PER_SIDE):
    """The next phase shift on each side whose outermost run made no error, up to most runs.

    errors maps a shift (ps) to the lane's error count there.
    """
    out = []
    for sign in (-1, 1):
        side = sorted((s for s in errors if s * sign > 0), key=abs)
        if len(side) >= most:
            continue
        if not side:
            out.append(sign * step)
        elif errors[side[-1]] == 0:
            out.append(side[-1] + sign * step)
    return out


def same_training(runs):
    """The trained codes and sampling phase shared by every run of one corner.

    Every shifted run trains afresh at the nominal phase, so a difference means the runs are
    not of one design and can't be drawn on one axis.
    """
    if not runs:
        raise StudyError("no lane runs to compare")
    keys = ("code_pe", "code_me", "code_po", "code_mo")
    first = runs[0]["figures"]
    for run in runs[1:]:
        figures = run["figures"]
        if any(figures[k] != first[k] for k in keys) or \
                abs(figures["sampling_phase_ps"] - first["sampling_phase_ps"]) > 0.05:
            raise StudyError(f"{run['folder']} trained to other codes or another phase than "
                             f"{runs[0]['folder']}")
    return {k[5:]: int(first[k]) for k in keys}, first["sampling_phase_ps"] * 1e-12
