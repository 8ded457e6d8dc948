import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nicbuf.gmid import TABLE_WIDTH, at_gm_id

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

DECK = """* fT of one device from |h21|, drain shorted for ac
.lib {models}/models/cornerMOSlv.lib mos_tt
vd d 0 {vds}
vg g 0 dc {vgs} ac 1
xm d g 0 0 {device} w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
.control
set wr_singlescale
set wr_vecnames
ac dec 20 100meg 10g
let h21 = mag(i(vd)/i(vg))
wrdata h21.dat h21
.endc
.end
"""


def transit_frequency(tmp_path, device, vgs, vds, at=1e9):
    """fT of a 10 um, 0.13 um device, extrapolated at -20 dB a decade from |h21| at one frequency of an ngspice ac run."""
    if shutil.which("ngspice") is None or not MODELS.exists():
        pytest.fail("ngspice and the ihp-sg13g2 models are needed for the transit-frequency check")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi {MODELS}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs")))
    (tmp_path / "ft.sp").write_text(DECK.format(models=MODELS, device=device, vgs=vgs, vds=vds))
    subprocess.run(["ngspice", "-b", "ft.sp"], cwd=tmp_path, check=True, capture_output=True,
                   env={**os.environ, "SPICE_USERINIT_DIR": str(init)}, timeout=120)
    lines = (tmp_path / "h21.dat").read_text().split("\n")[1:]
    frequency, gain = np.array([[float(word) for word in line.split()] for line in lines if line.strip()]).T
    return at * float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(gain))))


@pytest.mark.parametrize("device, sign", [("sg13_lv_nmos", 1), ("sg13_lv_pmos", -1)])
def test_table_transit_frequency_matches_an_ac_run(tmp_path, device, sign):
    point = at_gm_id(device, 0.13e-6, 10)
    gm = point.gm_id * point.id_per_w * TABLE_WIDTH
    table_ft = gm / (2 * math.pi * point.cgg_per_w * TABLE_WIDTH)
    measured = transit_frequency(tmp_path, device, sign * point.vgs, sign * 0.6)
    assert measured == pytest.approx(table_ft, rel=0.05)


def test_table_gate_capacitance_is_not_the_intrinsic_part_alone():
    # the operating point's cgg put a 10 um, 0.13 um nmos at 3.7 fF at gm/ID 10, and an ac run at 16 fF
    point = at_gm_id("sg13_lv_nmos", 0.13e-6, 10)
    assert 12e-15 < point.cgg_per_w * TABLE_WIDTH < 20e-15
