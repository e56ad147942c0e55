"""First-cut sizing from the bias and CTLE equations and the device tables.

The equations follow "Analog Front-End Design for Gb/s Wireline Receivers" (sections Preamp Power
Consumption and CTLE Design Equations), except that V* = 2 I_D / g_m here.
"""

import argparse
import math
import sys
from dataclasses import dataclass

from scipy.special import erfc, erfcinv

from moori import devices

BOLTZMANN = 1.380649e-23


# Bias equation

def preamp_gm(gain, w_bw, c_load, w_t, gamma=1.0):
    """g_m that gives gain at w_bw into c_load, counting the device's own load gamma g_m / w_T."""
    loss = gain * w_bw / (w_t / gamma)
    if loss >= 1:
        raise ValueError(f"gain {gain} at {w_bw:.3g} rad/s is beyond the self-loading limit "
                         f"of w_T / gamma = {w_t / gamma:.3g} rad/s")
    return gain * w_bw * c_load / (1 - loss)


def bias_current(gain, w_bw, v_star, c_load, w_t, gamma=1.0):
    """Drain current of each device of the pair, with V* = 2 I_D / g_m.

    The tutorial's V* is I_D / g_m, so its worked case gives twice this figure. The tail of a
    pair carries 2 I_D.
    """
    return preamp_gm(gain, w_bw, c_load, w_t, gamma) * v_star / 2


# CTLE design equations

@dataclass
class CtleSystem:
    a_pk: float
    a_dc: float
    w_bw: float
    w_zero: float


@dataclass
class CtleCircuit:
    """Half-circuit values.

    r_s is the tutorial's half-circuit degeneration, so the resistor placed between the two
    sources of a pair is 2 r_s and the capacitor there is c_s / 2.
    """
    g_m: float
    r_l: float
    r_s: float
    c_s: float
    c_l: float

    @property
    def source_resistor(self):
        return 2 * self.r_s

    @property
    def source_capacitor(self):
        return self.c_s / 2


def ctle_circuit(system, c_l):
    """System targets to circuit values, with c_l the whole load of one output."""
    s = system
    if not s.a_pk > s.a_dc > 0:
        raise ValueError(f"peak gain {s.a_pk} must exceed a positive DC gain {s.a_dc}")
    g_m = s.a_pk * s.w_bw * c_l
    r_l = 1 / (s.w_bw * c_l)
    r_s = (s.a_pk / s.a_dc - 1) / g_m
    c_s = g_m / s.w_zero * s.a_dc / (s.a_pk - s.a_dc)
    return CtleCircuit(g_m=g_m, r_l=r_l, r_s=r_s, c_s=c_s, c_l=c_l)


def ctle_system(circuit):
    """Circuit values back to system targets."""
    c = circuit
    a_pk = c.g_m * c.r_l
    return CtleSystem(a_pk=a_pk, a_dc=a_pk / (1 + c.g_m * c.r_s),
                      w_bw=1 / (c.r_l * c.c_l), w_zero=1 / (c.r_s * c.c_s))


# Error-rate margin

def q_for_ber(ber):
    """Margin in sigmas at which 0.5 erfc(Q / sqrt 2) equals the error rate."""
    if not 0 < ber < 0.5:
        raise ValueError(f"error rate {ber} must lie between 0 and 0.5")
    return math.sqrt(2) * float(erfcinv(2 * ber))


def ber_for_q(q):
    return 0.5 * float(erfc(q / math.sqrt(2)))


def ctle_noise(c_l, a_pk, temp_c, gamma_noise=1.0):
    """Differential thermal noise (V rms) at one stage's output, load resistor plus pair.

    The pair's noise is taken at the peak gain over the whole band, which overstates it.
    """
    kt = BOLTZMANN * (temp_c + 273.15)
    return math.sqrt(2 * kt / c_l * (1 + gamma_noise * a_pk))


# First-cut sizes from the tables

@dataclass
class StageSize:
    name: str
    flavour: str
    nfin: int
    vgs: float
    i_d: float
    g_m: float
    f_t: float
    gamma: float
    c_external: float
    circuit: CtleCircuit
    system: CtleSystem
    vds: float
    tail_nfin: int
    tail_vgs: float
    tail_vds: float
    c_in: float
    vdd: float

    @property
    def power(self):
        return self.vdd * 2 * self.i_d


def size_ctle_stage(table, tail_table, name, c_external, system, v_star, input_cm, output_cm,
                    vdd, tail_v_star=0.2, min_tail_vds=0.1):
    """One source-degenerated stage, its pair at V* and its two tails at tail_v_star.

    We find g_m from the bias equation with the pair's own fT and drain load, round the pair up
    to whole fins at the same current density, and then set R_L from g_m so that the peak gain
    and the load drop stay put while the bandwidth rises a little.
    """
    # Bias point, with VDS set by the common modes
    vgs = 0.3
    for _ in range(5):
        vds = output_cm - input_cm + vgs
        vgs = table.vgs_for_gm_id(2 / v_star, vds)
    vds = output_cm - input_cm + vgs
    tail_vds = input_cm - vgs
    if tail_vds < min_tail_vds:
        raise ValueError(f"{name}: the tail has {tail_vds:.3f} V, under {min_tail_vds} V")

    # Fin count from the bias equation
    unit = table.point(vgs, vds, 1)
    trial = 4
    for _ in range(20):
        point = table.point(vgs, vds, trial)
        gamma = point["cdd"] / point["cgg"]
        w_t = 2 * math.pi * point["ft"]
        g_m = preamp_gm(system.a_pk, system.w_bw, c_external, w_t, gamma)
        nfin = max(1, math.ceil(g_m / unit["gm"] - 1e-9))
        if nfin == trial:
            break
        trial = nfin

    # Circuit at whole fins
    point = table.point(vgs, vds, nfin)
    g_m = point["gm"]
    c_total = c_external + point["cdd"]
    r_l = system.a_pk / g_m
    built = CtleSystem(a_pk=system.a_pk, a_dc=system.a_dc, w_bw=1 / (r_l * c_total),
                       w_zero=system.w_zero)
    circuit = ctle_circuit(built, c_total)

    # Split tails
    tail_vgs = tail_table.vgs_for_gm_id(2 / tail_v_star, tail_vds)
    tail_unit = tail_table.point(tail_vgs, tail_vds, 1)["id"]
    tail_nfin = max(1, math.ceil(point["id"] / tail_unit - 1e-9))
    tail_vgs = tail_table.vgs_for_current(point["id"], tail_vds, tail_nfin)

    return StageSize(name=name, flavour=table.path.stem, nfin=nfin, vgs=vgs, i_d=point["id"],
                     g_m=g_m, f_t=point["ft"], gamma=point["cdd"] / point["cgg"],
                     c_external=c_external, circuit=circuit, system=built, vds=vds,
                     tail_nfin=tail_nfin, tail_vgs=tail_vgs, tail_vds=tail_vds,
                     c_in=point["cgg"], vdd=vdd)


@dataclass
class SlicerSize:
    flavour: str
    nfin: int
    vgs: float
    vds: float
    g_m: float
    c_gg: float
    dac_step: float
    dac_unit: float
    dac_codes: int
    dac_unit_nfin: int
    dac_unit_vgs: float

    @property
    def dac_reach(self):
        return self.dac_codes * self.dac_step


def size_slicer(table, nfin, vgs, vds, dac_step, dac_vds=0.2, codes=63):
    """Slicer input device at the CTLE's output common mode, and the DAC unit that tracks it.

    The DAC's differential current of one code divided by the input device's g_m is its step in
    input-referred volts, so the unit current is step times g_m at the moment integration starts.
    """
    point = table.point(vgs, vds, nfin)
    unit = dac_step * point["gm"]
    unit_vgs = table.vgs_for_current(unit, dac_vds, 1)
    return SlicerSize(flavour=table.path.stem, nfin=nfin, vgs=vgs, vds=vds, g_m=point["gm"],
                      c_gg=point["cgg"], dac_step=dac_step, dac_unit=unit, dac_codes=codes,
                      dac_unit_nfin=1, dac_unit_vgs=unit_vgs)


def first_cut(folder, corner="tt", f_bw=16e9, f_zero=2.5e9, a_pk=2.0, a_dc=0.8, v_star=0.15,
              load_drop=0.15, slicer_nfin=4, dac_step=2.8e-3, c_load_stage2=20e-15,
              c_load_stage1=40e-15, wire=0.15e-15, flavour="nmos_lvt", tail_flavour="nmos_lvt",
              budget=2.2e-3, input_cm=None, temp=None):
    """Size the slicer input pair, then CTLE stage 2 for four slicers, then stage 1 for stage 2."""
    conditions = devices.spice.CORNERS[corner]
    vdd = conditions["vdd"]
    temp = conditions["temp"] if temp is None else temp
    pair = devices.load(folder, flavour)
    tail = devices.load(folder, tail_flavour)
    output_cm = vdd - load_drop

    slicer = size_slicer(pair, slicer_nfin, output_cm, vdd / 2, dac_step)

    system = CtleSystem(a_pk=a_pk, a_dc=a_dc, w_bw=2 * math.pi * f_bw,
                        w_zero=2 * math.pi * f_zero)
    # Loads of 40 and 20 fF are set by thermal noise, not by the devices, which give about
    # 3 and 1 fF. Stage 1 gets twice the load because stage 2 amplifies its noise.
    physical2 = 4 * slicer.c_gg + wire
    stage2 = size_ctle_stage(pair, tail, "ctle_stage2", max(c_load_stage2, physical2), system,
                             v_star, output_cm, output_cm, vdd)
    physical1 = stage2.c_in + wire
    stage1 = size_ctle_stage(pair, tail, "ctle_stage1", max(c_load_stage1, physical1), system,
                             v_star, input_cm or output_cm, output_cm, vdd)
    noise = math.hypot(ctle_noise(stage2.circuit.c_l, a_pk, temp),
                       a_pk * ctle_noise(stage1.circuit.c_l, a_pk, temp))
    return dict(slicer=slicer, stages=(stage1, stage2), physical=(physical1, physical2),
                power=stage1.power + stage2.power, budget=budget, noise=noise, vdd=vdd,
                output_cm=output_cm)


def report(result):
    lines = []
    slicer = result["slicer"]
    for stage, physical in zip(result["stages"], result["physical"]):
        c, s = stage.circuit, stage.system
        lines += [
            f"{stage.name}:",
            f"  load {stage.c_external * 1e15:.2f} fF per side (devices and wire {physical * 1e15:.2f} fF, "
            f"explicit capacitor {(stage.c_external - physical) * 1e15:.2f} fF), "
            f"own drain {(c.c_l - stage.c_external) * 1e15:.2f} fF",
            f"  pair {stage.flavour} nfin={stage.nfin}  VGS {stage.vgs:.3f} V  I_D {stage.i_d * 1e6:.1f} uA  "
            f"g_m {stage.g_m * 1e3:.3f} mS  fT {stage.f_t / 1e9:.0f} GHz  gamma {stage.gamma:.2f}",
            f"  R_L {c.r_l:.0f} ohm  R_s {c.r_s:.0f} ohm (between sources {c.source_resistor:.0f} ohm)  "
            f"C_s {c.c_s * 1e15:.1f} fF (between sources {c.source_capacitor * 1e15:.1f} fF)",
            f"  A_pk {s.a_pk:.2f}  A_DC {s.a_dc:.2f}  f_bw {s.w_bw / 2 / math.pi / 1e9:.1f} GHz  "
            f"f_zero {s.w_zero / 2 / math.pi / 1e9:.2f} GHz  load drop {stage.i_d * c.r_l * 1e3:.0f} mV",
            f"  VDS {stage.vds:.3f} V  tails 2 x nfin={stage.tail_nfin} at VGS {stage.tail_vgs:.3f} V "
            f"VDS {stage.tail_vds:.3f} V  "
            f"power {stage.power * 1e3:.3f} mW  input C {stage.c_in * 1e15:.2f} fF",
        ]
    lines += [
        f"ctle power {result['power'] * 1e3:.3f} mW of {result['budget'] * 1e3:.1f} mW",
        f"ctle thermal noise estimate at the slicer {result['noise'] * 1e3:.2f} mV rms differential",
        "slicer:",
        f"  input pair {slicer.flavour} nfin={slicer.nfin} at VGS {slicer.vgs:.3f} V VDS {slicer.vds:.3f} V  "
        f"g_m {slicer.g_m * 1e3:.3f} mS  Cgg {slicer.c_gg * 1e15:.3f} fF",
        f"  dac unit {slicer.dac_unit * 1e6:.2f} uA for {slicer.dac_step * 1e3:.1f} mV, reach "
        f"+-{slicer.dac_reach * 1e3:.0f} mV over {slicer.dac_codes} codes, unit device nfin="
        f"{slicer.dac_unit_nfin} at VGS {slicer.dac_unit_vgs:.3f} V",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print first-cut block sizes from device tables.")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--corner", choices=sorted(devices.spice.CORNERS), default="tt")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's own")
    parser.add_argument("--f-bw", type=float, default=16e9, help="bandwidth of each stage, Hz")
    parser.add_argument("--f-zero", type=float, default=2.5e9, help="degeneration zero, Hz")
    parser.add_argument("--a-dc", type=float, default=0.8)
    parser.add_argument("--load1-ff", type=float, default=40.0)
    parser.add_argument("--load2-ff", type=float, default=20.0)
    parser.add_argument("--slicer-nfin", type=int, default=4)
    args = parser.parse_args(argv)

    name = args.corner if args.temp is None else f"{args.corner}_{args.temp:g}c"
    result = first_cut(f"{args.tables}/{name}", args.corner, temp=args.temp, f_bw=args.f_bw,
                       f_zero=args.f_zero, a_dc=args.a_dc, slicer_nfin=args.slicer_nfin,
                       c_load_stage1=args.load1_ff * 1e-15, c_load_stage2=args.load2_ff * 1e-15)
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
