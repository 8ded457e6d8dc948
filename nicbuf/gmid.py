"""Look-ups in the gm/ID tables that gmid/gmid.sp makes."""

import dataclasses
from functools import lru_cache
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent.parent / "gmid"
TABLE_WIDTH = 10e-6


@dataclasses.dataclass
class Point:
    device: str
    length: float
    gm_id: float
    vgs: float
    vdsat: float
    id_per_w: float
    gds_per_id: float
    cgg_per_w: float
    vth: float

    def width_for(self, current):
        return current / self.id_per_w

    @property
    def intrinsic_gain(self):
        return self.gm_id / self.gds_per_id


@lru_cache(maxsize=None)
def table(device):
    path = TABLES / f"{device}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run 'make gmid'")
    data = np.loadtxt(path, delimiter=",", comments="#", skiprows=2)
    if data.ndim != 2 or data.shape[1] != 8:
        raise ValueError(f"{path} does not hold the eight columns of a gm/ID table")
    return data


def lengths(device):
    return sorted(set(np.round(table(device)[:, 0], 12)))


def at_gm_id(device, length, gm_id):
    """The operating point of a device of this length at this gm/ID, in moderate or strong inversion."""
    data = table(device)
    rows = data[np.isclose(data[:, 0], length, rtol=1e-6)]
    if not len(rows):
        raise ValueError(f"{device} has no table at L = {length * 1e6:g} um; there are {[l * 1e6 for l in lengths(device)]}")
    rows = rows[rows[:, 2] > 1e-9]
    ratio = rows[:, 3] / rows[:, 2]
    peak = int(np.argmax(ratio))
    rows, ratio = rows[peak:], ratio[peak:]
    if not ratio.min() <= gm_id <= ratio.max():
        raise ValueError(f"{device} at L = {length * 1e6:g} um reaches gm/ID from {ratio.min():.1f} to {ratio.max():.1f} only, not {gm_id}")
    order = np.argsort(ratio)

    def pick(column):
        return float(np.interp(gm_id, ratio[order], rows[order, column]))

    current = pick(2)
    return Point(device, length, gm_id, pick(1), pick(5), current / TABLE_WIDTH, pick(4) / current, pick(6) / TABLE_WIDTH, pick(7))
