"""The bench channel: 25 cm of stripline with a package at each end, its ladder netlist and pulse response."""

import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

from moori import spice

UI = 62.5e-12
Z0 = 50.0

# Stripline
LENGTH = 0.25
LINE_DELAY = 1.6e-9
R_DC = 8.0
TAN_DELTA = 0.022
F_REF = 8e9
DS_LOW = 1e4
DS_HIGH = 1e12

# Package at each end, series L on the port side and shunt C on the line side
PACKAGE_L = 0.4e-9
PACKAGE_C = 0.12e-12

LOSS_TARGET_DB = 14.0

# Ladder
SECTIONS = 16
SECTION_DELAY = 2e-12
POLES_PER_DECADE = 2
POLE_LOW = 1e6
POLE_HIGH = 3e11
FIT_LOW = 1e6
FIT_HIGH = 50e9


class ChannelError(RuntimeError):
    """A channel netlist or waveform that is missing or unusable."""


# Line constants

def _ds_log(s):
    w1 = 2 * math.pi * DS_LOW
    w2 = 2 * math.pi * DS_HIGH
    return np.log((w2 + s) / (w1 + s))


def line_constants(skin):
    """Per-metre L, C_inf and Djordjevic-Sarkar weight K for a line of Z0 and delay at F_REF.

    C(s) = C_inf + K ln((w2 + s)/(w1 + s)) is set so that its real part at F_REF gives the stated delay
    and its loss tangent there is TAN_DELTA.
    """
    c_ref = LINE_DELAY / (Z0 * LENGTH)
    inductance = Z0 * LINE_DELAY / LENGTH
    log_ref = _ds_log(2j * math.pi * F_REF)
    # C(s_ref) = c_ref (1 - j tan d), so K = -c_ref tan d / Im(log)
    weight = -c_ref * TAN_DELTA / log_ref.imag
    c_inf = c_ref - weight * log_ref.real
    return dict(r_dc=R_DC, r_skin=skin, l=inductance, c_inf=c_inf, k=weight)


def series_impedance(s, p):
    """Per-metre series impedance, R_dc + R_s sqrt(f)(1 + j) + sL."""
    return p["r_dc"] + p["r_skin"] * np.sqrt(s / math.pi) + s * p["l"]


def shunt_admittance(s, p):
    return s * (p["c_inf"] + p["k"] * _ds_log(s))


def _abcd_line(s, p):
    z = series_impedance(s, p)
    y = shunt_admittance(s, p)
    gamma = np.sqrt(z * y)
    zc = np.sqrt(z / y)
    gl = gamma * LENGTH
    return np.array([[np.cosh(gl), zc * np.sinh(gl)], [np.sinh(gl) / zc, np.cosh(gl)]])


def _abcd_series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]])


def _abcd_shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]])


def _cascade(*stages):
    total = stages[0]
    for stage in stages[1:]:
        total = np.einsum("ijf,jkf->ikf", total, stage)
    return total


def _s21(abcd):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2.0 / (a + b / Z0 + c * Z0 + d)


def _frequencies(f):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    # The line's ABCD is 0/0 at DC, so we evaluate it a hair above.
    return np.where(f > 0, f, 1e-3)


def target_s21(f, skin=None, loss=LOSS_TARGET_DB):
    """S21 between 50 ohm ports of package, stripline and package."""
    f = _frequencies(f)
    s = 2j * math.pi * f
    p = line_constants(skin if skin is not None else skin_coefficient(loss))
    package_in = _cascade(_abcd_series(s * PACKAGE_L), _abcd_shunt(s * PACKAGE_C))
    package_out = _cascade(_abcd_shunt(s * PACKAGE_C), _abcd_series(s * PACKAGE_L))
    return _s21(_cascade(package_in, _abcd_line(s, p), package_out))


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


_SKIN = {}


def skin_coefficient(loss=LOSS_TARGET_DB):
    """R_s in ohm/(m sqrt(Hz)) that brings the whole channel to `loss` dB at F_REF."""
    if loss not in _SKIN:
        _SKIN[loss] = brentq(lambda r: loss_db(target_s21(F_REF, r))[0] - loss,
                             1e-6, 1e-1, xtol=1e-12)
    return _SKIN[loss]


def line_delay_inf(loss=LOSS_TARGET_DB):
    p = line_constants(skin_coefficient(loss))
    return LENGTH * math.sqrt(p["l"] * p["c_inf"])


# Ladder fit

def _poles():
    decades = math.log10(POLE_HIGH / POLE_LOW)
    count = int(round(decades * POLES_PER_DECADE)) + 1
    return 2 * math.pi * np.logspace(math.log10(POLE_LOW), math.log10(POLE_HIGH), count)


def propagation_loss(f, loss=LOSS_TARGET_DB):
    """The line's propagation exponent with its high-frequency delay and R_dc term taken out."""
    f = _frequencies(f)
    s = 2j * math.pi * f
    p = line_constants(skin_coefficient(loss))
    gamma = np.sqrt(series_impedance(s, p) * shunt_admittance(s, p)) * LENGTH
    return gamma - s * line_delay_inf(loss) - p["r_dc"] * LENGTH / (2 * Z0)


def fit_ladder(loss=LOSS_TARGET_DB):
    """Residues r_k >= 0 and a delay term e so that sum r_k s/(s + p_k) + s e matches the loss.

    Each series arm carries Z0 times this function as parallel R-L sections and each shunt arm 1/Z0
    times it as series R-C branches, so the arms' losses stay balanced and the image impedance stays
    at 50 ohm although the ladder holds only 2 % of the line's delay. A skin branch and a dielectric
    branch of the same pole merge into one, so every R-L and R-C carries both losses of its band.
    We split it this way because 16 sections of 2 ps with the skin loss only in series and the
    dielectric loss only in shunt miss the target by 1.3 dB at 8 GHz, and 64 such sections still miss
    it by up to 0.5 dB below 16 GHz (split_ladder_s21).
    """
    f = np.logspace(math.log10(FIT_LOW), math.log10(FIT_HIGH), 400)
    s = 2j * math.pi * f
    poles = _poles()
    target = propagation_loss(f, loss)
    basis = np.column_stack([s[:, None] / (s[:, None] + poles[None, :]), s * 1e-12])
    weight = 1.0 / np.maximum(np.abs(target), 1e-3)
    a = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    b = np.concatenate([(target * weight).real, (target * weight).imag])
    solution, _ = nnls(a, b)
    residues = solution[:-1]
    extra_delay = solution[-1] * 1e-12
    keep = residues > 1e-9
    fitted = basis @ solution
    return dict(poles=poles[keep], residues=residues[keep], extra_delay=extra_delay,
                error=float(np.max(np.abs(fitted - target))))


def _elements(residues, poles, extra_delay, loss=LOSS_TARGET_DB):
    p = line_constants(skin_coefficient(loss))
    n = SECTIONS
    tline = line_delay_inf(loss) + extra_delay - n * SECTION_DELAY
    if tline <= 0:
        raise ChannelError("the ladder holds more delay than the line")
    series = dict(r=p["r_dc"] * LENGTH / n, l=Z0 * SECTION_DELAY,
                  rl=[(Z0 * r / n, Z0 * r / (n * pole)) for r, pole in zip(residues, poles)])
    shunt = dict(c=SECTION_DELAY / Z0,
                 rc=[(Z0 * n / r, r / (Z0 * n * pole)) for r, pole in zip(residues, poles)])
    return dict(series=series, shunt=shunt, sections=n, tline_delay=tline)


def _refine_weight(f, loss=LOSS_TARGET_DB):
    # Where the pulse has its energy, with a floor so that the tail's low frequencies still count
    return np.abs(pulse_spectrum(f) * target_s21(f, loss=loss)) / (0.25 * UI) + 0.05


_LADDER = {}


def ladder_elements(loss=LOSS_TARGET_DB):
    """Element values of one ladder section and the T line's delay, for a channel of `loss` dB.

    We start from the fit of the propagation loss and then adjust the residues and the delay on the
    S21 of the whole ladder, so that the sections' own lumping error is fitted out as well.
    """
    if loss in _LADDER:
        return _LADDER[loss]
    fit = fit_ladder(loss)
    poles = fit["poles"]
    f = np.logspace(7, math.log10(25e9), 300)
    target = target_s21(f, loss=loss)
    weight = _refine_weight(f, loss)

    def error(x):
        e = _elements(np.exp(x[:-1]), poles, x[-1] * 1e-12, loss)
        r = np.log(ladder_s21(f, e) / target) * weight
        return np.concatenate([r.real, r.imag])

    start = np.concatenate([np.log(fit["residues"]), [fit["extra_delay"] * 1e12]])
    result = least_squares(error, start, x_scale=1.0, xtol=1e-10, ftol=1e-10)
    if not result.success:
        raise ChannelError(f"the ladder fit did not converge: {result.message}")
    e = _elements(np.exp(result.x[:-1]), poles, result.x[-1] * 1e-12, loss)
    e["fit"] = dict(fit, residues=np.exp(result.x[:-1]), extra_delay=result.x[-1] * 1e-12,
                    rms=float(np.sqrt(np.mean(result.fun ** 2))))
    _LADDER[loss] = e
    return e


def _series_arm(s, series, scale):
    z = scale * (series["r"] + s * series["l"])
    for r, l in series["rl"]:
        z = z + scale * (r * s * l) / (r + s * l)
    return z


def _shunt_arm(s, shunt):
    y = s * shunt["c"]
    for r, c in shunt["rc"]:
        y = y + s * c / (1 + s * r * c)
    return y


def ladder_s21(f, elements=None):
    """S21 of the generated netlist computed in numpy, for checking the fit before ngspice."""
    e = elements or ladder_elements()
    f = _frequencies(f)
    s = 2j * math.pi * f
    stages = [_abcd_series(s * PACKAGE_L), _abcd_shunt(s * PACKAGE_C),
              _abcd_series(_series_arm(s, e["series"], 0.5))]
    for i in range(e["sections"]):
        stages.append(_abcd_shunt(_shunt_arm(s, e["shunt"])))
        scale = 0.5 if i == e["sections"] - 1 else 1.0
        stages.append(_abcd_series(_series_arm(s, e["series"], scale)))
    theta = s * e["tline_delay"]
    stages.append(np.array([[np.cosh(theta), Z0 * np.sinh(theta)], [np.sinh(theta) / Z0, np.cosh(theta)]]))
    stages += [_abcd_shunt(s * PACKAGE_C), _abcd_series(s * PACKAGE_L)]
    return _s21(_cascade(*stages))


def split_ladder_s21(f, sections, section_delay):
    """S21 of the ladder we did not build, with skin loss in series arms and dielectric loss in shunt.

    The arms use the exact R(f) and G(f) rather than a fit, so what is left is the lumping error.
    """
    f = _frequencies(f)
    s = 2j * math.pi * f
    p = line_constants(skin_coefficient())
    z = (p["r_dc"] + p["r_skin"] * np.sqrt(s / math.pi)) * LENGTH / sections + s * Z0 * section_delay
    y = s * p["k"] * _ds_log(s) * LENGTH / sections + s * section_delay / Z0
    stages = [_abcd_series(s * PACKAGE_L), _abcd_shunt(s * PACKAGE_C)]
    for _ in range(sections):
        stages += [_abcd_series(z / 2), _abcd_shunt(y), _abcd_series(z / 2)]
    theta = s * (line_delay_inf() - sections * section_delay)
    stages.append(np.array([[np.cosh(theta), Z0 * np.sinh(theta)], [np.sinh(theta) / Z0, np.cosh(theta)]]))
    stages += [_abcd_shunt(s * PACKAGE_C), _abcd_series(s * PACKAGE_L)]
    return _s21(_cascade(*stages))


# Netlist

def _num(x):
    return f"{x:.6e}"


def _series_lines(index, a, b, series, scale, tag):
    lines = []
    node = f"{a}_{tag}{index}"
    lines.append(f"R{tag}{index} {a} {node}a {_num(series['r'] * scale)}")
    lines.append(f"L{tag}{index} {node}a {node}0 {_num(series['l'] * scale)}")
    prev = f"{node}0"
    for k, (r, l) in enumerate(series["rl"]):
        nxt = b if k == len(series["rl"]) - 1 else f"{node}{k + 1}"
        lines.append(f"R{tag}{index}s{k} {prev} {nxt} {_num(r * scale)}")
        lines.append(f"L{tag}{index}s{k} {prev} {nxt} {_num(l * scale)}")
        prev = nxt
    return lines


def _shunt_lines(index, a, shunt, tag):
    lines = [f"C{tag}{index} {a} 0 {_num(shunt['c'])}"]
    for k, (r, c) in enumerate(shunt["rc"]):
        mid = f"{a}_d{k}"
        lines.append(f"R{tag}{index}d{k} {a} {mid} {_num(r)}")
        lines.append(f"C{tag}{index}d{k} {mid} 0 {_num(c)}")
    return lines


def _side_lines(side, start, end, e, shortened_by=0.0):
    lines = [f"* {side} side",
             f"Lpkg{side}1 {start} {side}p1 {_num(PACKAGE_L)}",
             f"Cpkg{side}1 {side}p1 0 {_num(PACKAGE_C)}"]
    n = e["sections"]
    lines += _series_lines(0, f"{side}p1", f"{side}n0", e["series"], 0.5, f"s{side}")
    for i in range(n):
        a = f"{side}n{i}"
        b = f"{side}n{i + 1}"
        lines += _shunt_lines(i, a, e["shunt"], f"p{side}")
        scale = 0.5 if i == n - 1 else 1.0
        lines += _series_lines(i + 1, a, b, e["series"], scale, f"s{side}")
    lines.append(f"T{side} {side}n{n} 0 {side}p2 0 z0={Z0:g} "
                 f"td={_num(e['tline_delay'] - shortened_by)} rel=10")
    lines += [f"Cpkg{side}2 {side}p2 0 {_num(PACKAGE_C)}",
              f"Lpkg{side}2 {side}p2 {end} {_num(PACKAGE_L)}"]
    return lines


def netlist(elements=None, loss=LOSS_TARGET_DB, shortened_by=0.0):
    """The channel's subcircuit, its lossless T line shorter by shortened_by seconds."""
    e = elements or ladder_elements(loss)
    if not 0 <= shortened_by < e["tline_delay"]:
        raise ChannelError(f"the T line holds {e['tline_delay'] * 1e12:.1f} ps, so it can't be "
                           f"shortened by {shortened_by * 1e12:.1f} ps")
    lines = ["* Moori bench channel: 25 cm stripline and package, RLGC ladder and lossless T line",
             f"* loss {loss:.1f} dB at {F_REF / 1e9:g} GHz between 50 ohm ports, pads excluded",
             f"* package {PACKAGE_L * 1e9:g} nH series and {PACKAGE_C * 1e12:g} pF shunt at each end",
             f"* {e['sections']} balanced sections of {SECTION_DELAY * 1e12:g} ps,"
             " T line for the rest of the delay",
             "* Bench element, not IP, so nothing here scales with res_scale or cap_scale.",
             *([f"* T line shortened by {shortened_by * 1e12:g} ps of bulk delay"]
               if shortened_by else []),
             ".subckt channel inp inn outp outn"]
    lines += _side_lines("a", "inp", "outp", e, shortened_by)
    lines += _side_lines("b", "inn", "outn", e, shortened_by)
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


# Pulse response

def pulse_spectrum(f, amplitude=0.25, width=UI, edge=20e-12):
    """Fourier transform of a trapezoid that starts at t = 0, with `width` between its 50 % points."""
    f = np.asarray(f, dtype=float)
    return (amplitude * width * np.sinc(f * width) * np.sinc(f * edge)
            * np.exp(-1j * math.pi * f * (width + edge)))


def pulse_response(transfer, amplitude=0.25, width=UI, edge=20e-12, step=0.5e-12, points=1 << 17):
    """Time and far-end voltage of a pulse launched into `transfer`, a function of frequency in Hz.

    The record is step * points long and must outlast the response, because the inverse FFT wraps.
    """
    f = np.fft.rfftfreq(points, step)
    spectrum = pulse_spectrum(f, amplitude, width, edge) * transfer(f)
    return np.arange(points) * step, np.fft.irfft(spectrum, points) / step


def target_pulse(amplitude=0.25, edge=20e-12):
    return pulse_response(target_s21, amplitude, edge=edge)


TRAN_DECK = """* channel pulse response
.include {netlist}
Vp sp 0 pulse(0 {v} 0 {edge} {edge} {flat} 1)
Vn sn 0 pulse(0 {vneg} 0 {edge} {edge} {flat} 1)
Rp sp inp 50
Rn sn inn 50
X1 inp inn outp outn channel
Rtp outp 0 50
Rtn outn 0 50
.options interp
.control
tran {step} {stop} 0 {step}
set wr_singlescale
wrdata pulse.txt v(outp)-v(outn)
rusage totaltime
echo moori_run_complete
.endc
.end
"""


def ladder_pulse(netlist_path, folder, amplitude=0.25, edge=20e-12, stop=4e-9, step=0.5e-12,
                 name="pulse"):
    """Differential far-end response of the netlist to a pulse launched at `amplitude`, from ngspice.

    The sources swing +-amplitude open circuit behind 50 ohm, which launches `amplitude` differentially.
    """
    netlist_path = Path(netlist_path).resolve()
    check_netlist(netlist_path)
    deck = TRAN_DECK.format(netlist=netlist_path, v=amplitude, vneg=-amplitude, edge=edge,
                            flat=UI - edge, step=step, stop=stop)
    figures, _ = spice.run(deck, folder, name)
    wave = spice.read_wrdata(Path(folder) / "pulse.txt", ["v"])
    return wave["time"], wave["v"], figures


def check_netlist(path):
    """Fail with a plain message unless path holds a complete channel subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"channel netlist {path} is missing; run python -m moori.channel first")
    text = path.read_text()
    if not re.search(r"^\.subckt\s+channel\s+inp\s+inn\s+outp\s+outn\s*$", text, re.M | re.I):
        raise ChannelError(f"channel netlist {path} has no '.subckt channel inp inn outp outn' line")
    if not re.search(r"^\.ends\b", text, re.M | re.I):
        raise ChannelError(f"channel netlist {path} is cut short (no .ends)")
    return text


def cursor_samples(t, v, before=2, after=30):
    """Samples at every UI from `before` UI ahead of the peak to `after` UI behind it."""
    i = int(np.argmax(v))
    if i == 0 or i == len(v) - 1:
        raise ChannelError("the pulse response peaks at the edge of its record")
    # parabolic peak
    y0, y1, y2 = v[i - 1], v[i], v[i + 1]
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    peak_time = t[i] + shift * (t[1] - t[0])
    k = np.arange(-before, after + 1)
    times = peak_time + k * UI
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ChannelError("the pulse response record is too short for the samples asked")
    return peak_time, k, np.interp(times, t, v)


AC_DECK = """* channel loss between 50 ohm ports
.include {netlist}
Vp sp 0 dc 0 ac 1
Vn sn 0 dc 0 ac -1
Rp sp inp 50
Rn sn inn 50
X1 inp inn outp outn channel
Rtp outp 0 50
Rtn outn 0 50
.control
ac lin {points} 0 {stop}
let s21 = v(outp) - v(outn)
set wr_singlescale
let loss = -db(s21)
wrdata ac.txt real(s21) imag(s21)
meas ac loss_8g_ladder_db find loss at={fref}
echo moori_run_complete
.endc
.end
"""


def ladder_ac(netlist_path, folder, stop=20e9, points=401):
    """Frequency and differential S21 of the netlist between 50 ohm ports, from an ngspice .ac run.

    The source is 1 V on each side, so the open-circuit drive is 2 V differential and v(outp, outn)
    is S21 itself.
    """
    netlist_path = Path(netlist_path).resolve()
    check_netlist(netlist_path)
    deck = AC_DECK.format(netlist=netlist_path, points=points, stop=stop, fref=F_REF)
    figures, _ = spice.run(deck, folder, "ac")
    wave = spice.read_wrdata(Path(folder) / "ac.txt", ["re", "im"])
    return wave["time"], wave["re"] + 1j * wave["im"], figures


def transient_cpu(netlist_path, folder, stop=15e-9, step=1e-12):
    """CPU seconds of ngspice for a transient of the channel alone, pulse-driven."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ladder_pulse(netlist_path, folder, stop=stop, step=step, name="timing")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def group_delay(f, s21):
    phase = np.unwrap(np.angle(s21))
    return -np.gradient(phase, 2 * math.pi * f)


def plot_loss(path, f, ladder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fine = np.linspace(0, 20e9, 801)
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    ax.plot(fine / 1e9, -loss_db(target_s21(fine)), label="target (telegrapher, numpy)", lw=2.2)
    ax.plot(f / 1e9, -loss_db(ladder), "--", label="ladder (ngspice .ac)", lw=1.4)
    ax.axvline(F_REF / 1e9, color="grey", lw=0.8)
    ax.plot([F_REF / 1e9], [-LOSS_TARGET_DB], "ko", ms=4)
    ax.annotate(f"{-LOSS_TARGET_DB:.1f} dB at {F_REF / 1e9:g} GHz", (F_REF / 1e9, -LOSS_TARGET_DB),
                (F_REF / 1e9 + 0.6, -LOSS_TARGET_DB + 4), fontsize=8)
    ax.set_xlim(0, 20)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("S21 (dB)")
    ax.set_title("Bench channel, 25 cm stripline and package", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def report(netlist_path, folder):
    """Figures of the channel, each from the target or from an ngspice run of the netlist."""
    folder = Path(folder)
    f, ladder, figures = ladder_ac(netlist_path, folder / "ac")
    out = dict(loss_8g_target_db=float(loss_db(target_s21(F_REF))[0]),
               loss_8g_ladder_db=figures["loss_8g_ladder_db"])
    band = (f > 0.5e9) & (f < 8.5e9)
    out["delay_target_ns"] = float(np.mean(group_delay(f[band], target_s21(f[band])))) * 1e9
    out["delay_ladder_ns"] = float(np.mean(group_delay(f[band], ladder[band]))) * 1e9

    t, v = target_pulse()
    peak, k, samples = cursor_samples(t, v)
    tl, vl, _ = ladder_pulse(netlist_path, folder / "pulse")
    peak_ladder, _, samples_ladder = cursor_samples(tl, vl)
    launch_centre = 0.5 * (UI + 20e-12)
    out["cursor_time_target_ns"] = (peak - launch_centre) * 1e9
    out["cursor_time_ladder_ns"] = (peak_ladder - launch_centre) * 1e9
    for name, s in (("target", samples), ("ladder", samples_ladder)):
        cursor = s[k == 0][0]
        others = np.abs(s[(k != 0) & (k != 1)])
        out[f"cursor_{name}_mv"] = cursor * 1e3
        out[f"h1_{name}_mv"] = s[k == 1][0] * 1e3
        out[f"precursor_{name}_mv"] = s[k == -1][0] * 1e3
        out[f"largest_other_isi_{name}_mv"] = float(np.max(others)) * 1e3
        out[f"largest_other_isi_{name}_ui"] = int(k[(k != 0) & (k != 1)][np.argmax(others)])
    out["pulse_mismatch_pct_of_cursor"] = float(np.max(np.abs(samples_ladder - samples))
                                                / samples[k == 0][0] * 100)
    out["sections"] = SECTIONS
    out["tran_15ns_cpu_s"] = transient_cpu(netlist_path, folder / "timing")
    return out, f, ladder


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the bench channel's ladder netlist")
    parser.add_argument("--out", default="build/channel", help="folder for channel.sp")
    parser.add_argument("--plot", help="PNG of the loss, target against the ladder's .ac")
    parser.add_argument("--report", action="store_true", help="run ngspice and print the figures")
    parser.add_argument("--work", default="build/scratch_channel", help="folder for ngspice runs")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "channel.sp"
    path.write_text(netlist())
    print(f"wrote {path}")

    if args.report:
        figures, f, ladder = report(path, args.work)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    elif args.plot:
        f, ladder, _ = ladder_ac(path, Path(args.work) / "ac")
    if args.plot:
        plot_loss(args.plot, f, ladder)
        print(f"wrote {args.plot}")


if __name__ == "__main__":
    try:
        main()
    except (ChannelError, spice.SimulationError) as exc:
        sys.exit(f"channel: {exc}")
