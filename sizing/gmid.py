"""gm/ID table lookup"""

import csv
import os

import numpy as np

TABLE_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gmid")
FIELDS = ["id_per_um", "gm_id", "gds_id", "gm_per_um", "gds_per_um",
          "cgg_per_um", "ft", "vth"]


class Table:
    """One device at one corner, gridded over L, VDS and VGS."""

    def __init__(self, path):
        if not os.path.exists(path):
            raise FileNotFoundError(
                f"{path} is missing; run python3 sizing/gmid_tables.py --corner CORNER first")
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise ValueError(f"{path} holds no rows")
        self.path = path
        self.lengths = np.array(sorted({float(r["l_um"]) for r in rows}))
        self.vds_values = np.array(sorted({float(r["vds"]) for r in rows}))
        self.vgs = np.array(sorted({float(r["vgs"]) for r in rows}))
        shape = (len(self.lengths), len(self.vds_values), len(self.vgs))
        self.data = {field: np.full(shape, np.nan) for field in FIELDS}
        l_index = {v: i for i, v in enumerate(self.lengths)}
        d_index = {v: i for i, v in enumerate(self.vds_values)}
        g_index = {v: i for i, v in enumerate(self.vgs)}
        for r in rows:
            key = (l_index[float(r["l_um"])], d_index[float(r["vds"])], g_index[float(r["vgs"])])
            for field in FIELDS:
                self.data[field][key] = float(r[field])

    def _weights(self, axis, value):
        if value <= axis[0]:
            return [(0, 1.0)]
        if value >= axis[-1]:
            return [(len(axis) - 1, 1.0)]
        upper = int(np.searchsorted(axis, value))
        lower = upper - 1
        fraction = (value - axis[lower]) / (axis[upper] - axis[lower])
        return [(lower, 1 - fraction), (upper, fraction)]

    def curve(self, field, length, vds):
        """Field against VGS at one L and VDS, interpolated linearly between grid points."""
        result = np.zeros(len(self.vgs))
        for li, lw in self._weights(self.lengths, length):
            for di, dw in self._weights(self.vds_values, vds):
                result += lw * dw * self.data[field][li, di]
        return result

    def at_vgs(self, field, length, vds, vgs):
        return float(np.interp(vgs, self.vgs, self.curve(field, length, vds)))

    def vgs_at_gm_id(self, length, vds, gm_id):
        """VGS where gm/ID falls to the target, on the strong-inversion side of its peak."""
        ratio = self.curve("gm_id", length, vds)
        peak = int(np.argmax(ratio))
        falling = ratio[peak:]
        if gm_id > falling[0] or gm_id < falling[-1]:
            raise ValueError(f"gm/ID {gm_id} is outside {falling[-1]:.2f} to {falling[0]:.2f} "
                             f"at L = {length} um, VDS = {vds} V")
        return float(np.interp(gm_id, falling[::-1], self.vgs[peak:][::-1]))

    def at_gm_id(self, field, length, vds, gm_id):
        return self.at_vgs(field, length, vds, self.vgs_at_gm_id(length, vds, gm_id))

    def vgs_at_current(self, length, vds, id_per_um):
        """VGS that gives a current density, in A per um of width."""
        density = self.curve("id_per_um", length, vds)
        return float(np.interp(np.log(id_per_um), np.log(np.maximum(density, 1e-30)), self.vgs))


def load(device, corner="tt", table_dir=TABLE_DIR):
    return Table(os.path.join(table_dir, f"{device}_{corner}.csv"))
