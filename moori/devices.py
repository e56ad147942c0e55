"""Device tables swept from the ASAP7 models, and their reader."""

import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

from moori import spice

FLAVOURS = ("nmos_lvt", "nmos_rvt", "nmos_slvt", "pmos_lvt", "pmos_rvt")
FINS = (1, 2, 4, 8)
VGS_STEP = 0.01
VGS_MAX = 0.75
VDS_STEP = 0.05
VDS_MAX = 0.75

COLUMNS = ("nfin", "vds", "vgs", "id", "gm", "gds", "gm_id", "gm_gds", "ft", "cgg", "cdd", "cjd")
EXTENSIVE = ("id", "gm", "gds", "cgg", "cdd", "cjd")

# Diffusion geometry from the kit's cell netlists (fin pitch 27 nm, gate pitch 54 nm)
FIN_PITCH = 27e-9
DIFFUSION_LENGTH = 34e-9


class TableError(RuntimeError):
    """A device table that is missing, empty or garbled."""


def junction_parameters(nfin):
    """Source and drain junction area and perimeter of an unshared diffusion.

    The kit's model cards carry no junction geometry, so without these the junction capacitance
    is zero. We take the active rectangle as nfin fin pitches wide and the gap between gates long,
    and count its whole perimeter, which errs on the high side before layout.
    """
    width = nfin * FIN_PITCH
    area = width * DIFFUSION_LENGTH
    perimeter = 2 * (width + DIFFUSION_LENGTH)
    return dict(asej=area, adej=area, psej=perimeter, pdej=perimeter)


def instance_text(nfin):
    """The junction parameters as they go on a device line."""
    return " ".join(f"{k}={v:.4g}" for k, v in junction_parameters(nfin).items())


# Sweep

def sweep_deck(flavour, corner="tt", **overrides):
    """DC deck that sweeps VGS inside VDS for every fin count of one flavour.

    PMOS devices are swept with source and bulk at ground and gate and drain negative, so the
    table holds magnitudes for both polarities.
    """
    sign = -1 if flavour.startswith("pmos") else 1
    lines = [f"moori device table {flavour}", spice.header(corner, **overrides),
             "vd d 0 0", "vg g 0 0"]
    for nfin in FINS:
        lines.append(f"n{nfin} d g 0 0 {flavour} nfin={nfin} {instance_text(nfin)}")

    quantities = ("ids", "gm", "gds", "cgg", "cdd", "cjdt")
    vectors = " ".join(f"@n{nfin}[{q}]" for nfin in FINS for q in quantities)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(d) {vectors}",
        f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP} "
        f"vd {sign * VDS_STEP} {sign * VDS_MAX} {sign * VDS_STEP}",
        f"wrdata sweep.txt v(d) {vectors}",
        f"echo {spice.DONE_MARK}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def grid(step, stop, start=0.0):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def build_table(raw):
    """Rows of COLUMNS from the sweep's wrdata columns (vgs, vd, then six per fin count)."""
    vgs = np.round(np.abs(raw[:, 0]), 6)
    vds = np.round(np.abs(raw[:, 1]), 6)
    rows = []
    for k, nfin in enumerate(FINS):
        block = np.abs(raw[:, 2 + 6 * k: 8 + 6 * k])
        ids, gm, gds, cgg, cdd, cjd = block.T
        ft = gm / (2 * np.pi * cgg)
        rows.append(np.column_stack([np.full_like(vgs, nfin), vds, vgs, ids, gm, gds,
                                     gm / ids, gm / gds, ft, cgg, cdd, cjd]))
    return np.vstack(rows)


def sweep(flavour, corner, out, scratch, **overrides):
    deck = sweep_deck(flavour, corner, **overrides)
    folder = Path(scratch) / Path(out).name / flavour
    spice.run(deck, folder, flavour)
    data = np.loadtxt(folder / "sweep.txt", skiprows=1, ndmin=2)
    expected = len(grid(VGS_STEP, VGS_MAX)) * len(grid(VDS_STEP, VDS_MAX, VDS_STEP))
    if data.shape != (expected, 2 + 6 * len(FINS)):
        raise TableError(f"{folder / 'sweep.txt'} has shape {data.shape}, "
                         f"expected ({expected}, {2 + 6 * len(FINS)})")
    table = build_table(data)
    path = Path(out) / f"{flavour}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    conditions = spice.CORNERS[corner] | overrides
    comment = (f"# {flavour} {corner} temp={conditions['temp']} "
               f"junctions asej/adej=nfin*{FIN_PITCH:.3g}*{DIFFUSION_LENGTH:.3g} m^2")
    body = "\n".join(",".join(f"{v:.6g}" for v in row) for row in table)
    path.write_text(f"{comment}\n{','.join(COLUMNS)}\n{body}\n")
    return path


# Reader

class DeviceTable:
    """One flavour's sweep at one corner, looked up by VGS, VDS and fin count."""

    def __init__(self, path, data):
        self.path = Path(path)
        self.fins = np.unique(data[:, 0])
        self.vds = np.unique(data[:, 1])
        self.vgs = np.unique(data[:, 2])
        shape = (len(self.fins), len(self.vds), len(self.vgs))
        if len(data) != np.prod(shape):
            raise TableError(f"{self.path}: {len(data)} rows do not fill a grid of "
                             f"{shape[0]} fin counts x {shape[1]} VDS x {shape[2]} VGS")
        order = np.lexsort((data[:, 2], data[:, 1], data[:, 0]))
        data = data[order]
        fins, vds, vgs = np.meshgrid(self.fins, self.vds, self.vgs, indexing="ij")
        axes = (fins, vds, vgs)
        if not all(np.array_equal(data[:, i], axis.ravel()) for i, axis in enumerate(axes)):
            raise TableError(f"{self.path}: rows do not form a complete grid of "
                             f"fin count, VDS and VGS")
        self.values = {name: data[:, i].reshape(shape) for i, name in enumerate(COLUMNS)}

    def _plane(self, name, nfin):
        """A quantity on the VDS x VGS grid at any fin count, linear in nfin between rows."""
        table = self.values[name]
        if name not in EXTENSIVE:
            raise KeyError(name)
        if nfin in self.fins:
            return table[list(self.fins).index(nfin)]
        upper = int(np.clip(np.searchsorted(self.fins, nfin), 1, len(self.fins) - 1))
        f0, f1 = self.fins[upper - 1], self.fins[upper]
        weight = (nfin - f0) / (f1 - f0)
        return (1 - weight) * table[upper - 1] + weight * table[upper]

    def curve(self, name, vds, nfin):
        """A quantity against the table's VGS at one VDS and fin count."""
        if not self.vds[0] <= vds <= self.vds[-1]:
            raise ValueError(f"{self.path}: VDS {vds} is outside the table")
        if name in EXTENSIVE:
            plane = self._plane(name, nfin)
            return np.array([np.interp(vds, self.vds, column) for column in plane.T])
        gm, ids, gds, cgg = (self.curve(n, vds, nfin) for n in ("gm", "id", "gds", "cgg"))
        derived = {"gm_id": gm / ids, "gm_gds": gm / gds, "ft": gm / (2 * np.pi * cgg)}
        return derived[name]

    def point(self, vgs, vds, nfin):
        """Every quantity at one bias, bilinear in VGS and VDS."""
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise ValueError(f"{self.path}: VGS {vgs} is outside the table")
        out = {"nfin": nfin, "vgs": vgs, "vds": vds}
        for name in EXTENSIVE:
            out[name] = float(np.interp(vgs, self.vgs, self.curve(name, vds, nfin)))
        out["gm_id"] = out["gm"] / out["id"]
        out["gm_gds"] = out["gm"] / out["gds"]
        out["ft"] = out["gm"] / (2 * np.pi * out["cgg"])
        return out

    def _fine(self, vds, nfin):
        fine = np.arange(self.vgs[0], self.vgs[-1] + 1e-9, 0.001)
        gm = np.interp(fine, self.vgs, self.curve("gm", vds, nfin))
        ids = np.interp(fine, self.vgs, self.curve("id", vds, nfin))
        return fine, gm, ids

    def vgs_for_gm_id(self, gm_id, vds, nfin=1):
        """The lowest VGS above which gm/ID falls below the given value."""
        fine, gm, ids = self._fine(vds, nfin)
        ratio = gm / ids
        below = np.nonzero((ratio[:-1] >= gm_id) & (ratio[1:] < gm_id))[0]
        if len(below) == 0:
            raise ValueError(f"{self.path}: gm/ID of {gm_id:.3g} /V is not reached at VDS {vds}")
        k = below[0]
        return float(np.interp(gm_id, [ratio[k + 1], ratio[k]], [fine[k + 1], fine[k]]))

    def vgs_for_current(self, current, vds, nfin=1):
        """VGS that carries the given drain current."""
        fine, _, ids = self._fine(vds, nfin)
        if not ids[0] < current < ids[-1]:
            raise ValueError(f"{self.path}: {current:.3g} A is outside the table at VDS {vds}")
        return float(np.interp(current, ids, fine))


def read_table(path):
    """Read one table, refusing a file that is missing, empty or garbled."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"device table {path} is missing; build it with python -m moori.devices")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise TableError(f"device table {path} is empty")
    names = tuple(name.strip() for name in lines[0][1].split(","))
    if names != COLUMNS:
        raise TableError(f"device table {path} has columns {','.join(names)}, "
                         f"expected {','.join(COLUMNS)}")
    if len(lines) < 2:
        raise TableError(f"device table {path} has a header and no rows")
    rows = []
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise TableError(f"device table {path}: line {number} has {len(fields)} fields, "
                             f"expected {len(COLUMNS)}")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise TableError(f"device table {path}: line {number} holds a value that is not "
                             f"a number") from None
        if not np.all(np.isfinite(values)):
            raise TableError(f"device table {path}: line {number} holds NaN or infinity")
        rows.append(values)
    return DeviceTable(path, np.array(rows))


def load(folder, flavour):
    return read_table(Path(folder) / f"{flavour}.csv")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep ASAP7 device tables in ngspice.")
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), default="tt")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's own")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--scratch", default="build/scratch_tables")
    parser.add_argument("--flavours", nargs="+", default=list(FLAVOURS))
    args = parser.parse_args(argv)

    overrides = {} if args.temp is None else {"temp": args.temp}
    name = args.corner if args.temp is None else f"{args.corner}_{args.temp:g}c"
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic()
    for flavour in args.flavours:
        path = sweep(flavour, args.corner, Path(args.out) / name, args.scratch, **overrides)
        read_table(path)
        print(f"wrote {path}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime
    print(f"sweep_cpu_s = {cpu:.2f}")
    print(f"sweep_wall_s = {time.monotonic() - wall:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
