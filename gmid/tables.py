"""Turn the ngspice sweep of gmid.sp into the committed gm/ID tables."""

import sys
from pathlib import Path

import numpy as np

HEAD = "# generated from gmid/gmid.sp by 'make gmid' (ngspice, mos_tt, 27 C, W = 10 um, |vds| = 0.6 V, vsb = 0)\n"
COLUMNS = "l_m,vgs_v,id_a,gm_s,gds_s,vdsat_v,cgg_f,vth_v"


def convert(source, target):
    lines = [line for line in Path(source).read_text().splitlines() if line.strip() and "sweep" not in line]
    rows = np.loadtxt(lines)[:, 1:]
    out = []
    for length in np.unique(rows[:, 0]):
        part = rows[rows[:, 0] == length]
        gm = np.gradient(part[:, 2], part[:, 1])
        out.append(np.column_stack([part[:, :3], gm, part[:, 3:]]))
    table = np.vstack(out)
    with open(target, "w") as stream:
        stream.write(HEAD + COLUMNS + "\n")
        np.savetxt(stream, table, fmt="%.6e", delimiter=",")


if __name__ == "__main__":
    folder, into = Path(sys.argv[1]), Path(sys.argv[2])
    convert(folder / "nmos.dat", into / "sg13_lv_nmos.csv")
    convert(folder / "pmos.dat", into / "sg13_lv_pmos.csv")
