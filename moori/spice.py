"""Running ngspice decks on the ASAP7 models and reading what they print."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

DONE_MARK = "moori_run_complete"

# Corners of the specification, for block runs made outside signoff
CORNERS = {
    "tt": dict(process="TT", vdd=0.70, temp=25, res_scale=1.0, cap_scale=1.0, wire_ff=0.15),
    "ss": dict(process="SS", vdd=0.665, temp=105, res_scale=1.2, cap_scale=1.1, wire_ff=0.15),
    "ss_cold": dict(process="SS", vdd=0.665, temp=0, res_scale=1.2, cap_scale=1.1, wire_ff=0.15),
    "ff": dict(process="FF", vdd=0.735, temp=0, res_scale=0.8, cap_scale=0.9, wire_ff=0.15),
}

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(" + _NUMBER + r")(?:\s|$)")
_FAILURES = ("timestep too small", "simulation(s) aborted", "run simulation(s) aborted",
             "error:", "fatal", "no such vector")


class SimulationError(RuntimeError):
    """An ngspice run that did not finish or reported an error."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the ASAP7 models can't be found")
    return Path(root)


def header(corner="tt", **overrides):
    """The corner's model and parameter lines: signoff's header when it gave one, else our own."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and not overrides and corner == os.environ.get("SIGNOFF_CORNER", corner):
        return Path(given).read_text()
    c = dict(CORNERS[corner])
    c.update(overrides)
    models = pdk_root() / "asap7" / "models" / "ngspice" / f"7nm_{c['process']}.pm"
    if not models.is_file():
        raise SimulationError(f"model file {models} is missing")
    return (f"* {corner}\n.include {models}\n.temp {c['temp']}\n.param vdd={c['vdd']}\n"
            f".param res_scale={c['res_scale']}\n.param cap_scale={c['cap_scale']}\n"
            f".param wire_ff={c['wire_ff']}\n")


def write_spiceinit(folder):
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise SimulationError(f"OSDI model {osdi} is missing")
    Path(folder, ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {osdi}\n")


def logical_lines(text):
    """The text's lines, stripped, with every '+' continuation joined to its statement.

    Comment and blank lines stay in place, and a continuation after them joins the last
    statement above, because ngspice reads a deck that way.
    """
    lines, statement = [], None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if statement is None:
                raise SimulationError(f"line {number} continues no statement")
            rest = line[1:].strip()
            if rest:
                lines[statement] += " " + rest
            continue
        if line and not line.startswith("*"):
            statement = len(lines)
        lines.append(line)
    return lines


def subckt_body(text):
    """The statements between a netlist's .subckt line and its first .ends, without comments
    and blank lines."""
    inside, body = False, []
    for line in logical_lines(text):
        key = line.split()[0].lower() if line else ""
        if key == ".subckt":
            inside = True
            continue
        if key.startswith(".ends"):
            break
        if inside and key and not key.startswith("*"):
            body.append(line)
    return body


def parse_figures(text):
    """Every 'name = number' line, the last value of each name winning."""
    figures = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures


def run(deck, folder, name="deck", timeout=3600):
    """Run one deck in folder and return (figures, log text).

    The deck's .control block must end with `echo moori_run_complete`, because ASAP7 runs can
    abort with exit code 0 and only the missing mark shows it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as exc:
        raise SimulationError("ngspice is not on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{path} ran past {timeout} s") from exc
    text = proc.stdout + proc.stderr
    log.write_text(text)
    lowered = text.lower()
    bad = [f for f in _FAILURES if f in lowered]
    if proc.returncode != 0 or DONE_MARK not in text or bad:
        raise SimulationError(f"{path} failed (exit {proc.returncode}, "
                              f"{'no completion mark' if DONE_MARK not in text else 'completed'}"
                              f"{', ' + ', '.join(bad) if bad else ''}); see {log}")
    return parse_figures(text), text


def run_either_solver(deck, folder, name="deck"):
    """run() with the deck's KLU, and once more with the Sparse solver if that run fails.

    KLU stopped the timing bench's arrivals deck with "timestep too small" 162 ps into the run
    at ss 0 C and ff once the DAC's coarse units had drain switches, where Sparse runs it to
    the end.
    """
    try:
        return run(deck, folder, name)
    except SimulationError as first:
        sparse, count = re.subn(r"^\.options klu\b", ".options", deck, flags=re.MULTILINE)
        if count != 1:
            raise
        try:
            return run(sparse, folder, name)
        except SimulationError as second:
            raise SimulationError(f"{first}; with Sparse: {second}") from None


def read_wrdata(path, names, until=None, longest_step=None):
    """Read an ngspice wrdata file written with `set wr_singlescale` into a dict of arrays.

    With until, the file must reach that time: an ASAP7 run can stop early, print its
    completion and exit 0, and only the short waveform shows it. With longest_step, no two
    rows may lie further apart, which catches interpolated output that fell behind the run.
    """
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"waveform file {path} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"waveform file {path} is garbled: {exc}") from exc
    if data.shape[1] != len(names) + 1:
        raise SimulationError(f"waveform file {path} has {data.shape[1]} columns, "
                              f"expected time and {len(names)}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"waveform file {path} holds values that are not numbers")
    if until is not None and data[-1, 0] < until - 1e-12:
        raise SimulationError(f"waveform file {path} ends at {data[-1, 0]:.4e} s, "
                              f"before the run's stop time {until:.4e} s")
    if longest_step is not None and len(data) > 1:
        gaps = np.diff(data[:, 0])
        if gaps.max() > longest_step * 1.001:
            at = data[int(np.argmax(gaps)), 0]
            raise SimulationError(f"waveform file {path} jumps {gaps.max():.4e} s at {at:.4e} s, "
                                  f"past the run's step ceiling {longest_step:.4e} s")
    out = {"time": data[:, 0]}
    for i, n in enumerate(names):
        out[n] = data[:, i + 1]
    return out
