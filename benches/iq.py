import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nicbuf import frontend, measure  # noqa: E402
from nicbuf.spice import run as simulate  # noqa: E402

LO, OFFSET = 2.6e9, 3e6
SETTLE = 50e-9


def buffer_front(side):
    """One channel's bias generator and current buffer, as wired in nicbuf, into held virtual grounds."""
    return [
        f"xbias{side} ib_{side} bias_en bias_enb ib_cb{side} ib_ota1{side} ib_ota2{side} ib_dcoc{side} vcm1{side} vcm2{side} vdd 0 nicbuf_bias",
        *(f"vload_{name}{side} ib_{name}{side} 0 {{vdd-0.5}}" for name in ("ota1", "ota2", "dcoc")),
        f"xcb{side} {side}p {side}n vg1p{side} vg1n{side} gatep{side} gaten{side} gatep{side} gaten{side} pbias{side} pbias{side} ib_cb{side} vcm1{side} bias_en vdd 0 nicbuf_cb",
        f"vg1p{side} vg1p{side} 0 {{2*vdd/3}}",
        f"vg1n{side} vg1n{side} 0 {{2*vdd/3}}",
    ]


def conversion_deck(header, netlist):
    """Gm stage, lo generator and mixer on transistors into the buffers of both channels, tone 3 MHz above the lo."""
    period = 1 / LO
    stop = SETTLE + 1 / OFFSET + 3 * period
    lines = [
        "* nicbuf_iq conversion into the channels' buffers", header, netlist,
        f".include {ROOT / 'circuits' / 'rf.sp'}",
        "vsupply vdd 0 {vdd}",
        "ibias vdd bias 10u",
        # en is high from the operating point, because the channels' buffers take microseconds to start
        "ven en_level 0 {vdd}",
        "xen en en_level vdd 0 sg13g2_buf_1",
        "xbias_en bias_en en_level vdd 0 sg13g2_buf_1",
        "xbias_enb bias_enb en_level vdd 0 sg13g2_inv_1",
        f"vrfp rf_sourcep 0 dc 0 sin(0 1m {LO + OFFSET})",
        f"vrfn rf_sourcen 0 dc 0 sin(0 -1m {LO + OFFSET})",
        "rrfp rf_sourcep rfp 50",
        "rrfn rf_sourcen rfn 50",
        f"vlop lo_sourcep 0 dc 0 sin(0 0.3 {2 * LO:.6e})",
        f"vlon lo_sourcen 0 dc 0 sin(0 -0.3 {2 * LO:.6e})",
        "rlop lo_sourcep lop 50",
        "rlon lo_sourcen lon 50",
        "xrf rfp rfn lop lon mixer_ip mixer_in mixer_qp mixer_qn ib_i ib_q bias en vdd 0 nicbuf_rf",
        "vprobe_ip mixer_ip ip 0",
        "vprobe_in mixer_in in 0",
        "vprobe_qp mixer_qp qp 0",
        "vprobe_qn mixer_qn qn 0",
        *buffer_front("i"), *buffer_front("q"),
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "save v(rfp) v(rfn) i(vprobe_ip) i(vprobe_in) i(vprobe_qp) i(vprobe_qn)",
        f"tran 5p {stop:.6e} {SETTLE - 10e-9:.6e} 5p",
        "let vrf = v(rfp) - v(rfn)",
        "let ii = (i(vprobe_ip) - i(vprobe_in)) / 2",
        "let iq = (i(vprobe_qp) - i(vprobe_qn)) / 2",
        "wrdata rf.dat vrf ii iq",
        ".endc", ".end", ""]
    return "\n".join(lines)


def transimpedance_deck(header, netlist):
    """The channel's zt at the offset in both ranges, with the current driven into its inputs."""
    control = ["set wr_singlescale", "set wr_vecnames"]
    for name, high in (("high", 1), ("low", 0)):
        # the norton source of channel.inc is taken out, since here the mixer's side is in the other run
        control += [f"alterparam high={high}", "reset", "alter rsource = 1e15", "alter csource = 1e-24",
                    "save v(outp) v(outn)", f"ac lin 1 {OFFSET:g} {OFFSET:g}",
                    "let zt = v(outp) - v(outn)", f"wrdata zt_{name}.dat zt"]
    return "\n".join([
        "* nicbuf transimpedance at the offset, current into the inputs", header, netlist,
        f".include {ROOT / 'benches' / 'channel.inc'}",
        "iin inn inp dc 0 ac 1",
        ".control", *control, ".endc", ".end", ""])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = f".include {os.environ['SIGNOFF_NETLIST']}"
    (folder / "carrier.txt").write_text(f"{LO + OFFSET:.9e}\n")

    # the long transient and the ac runs side by side, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(simulate, folder, "conversion", conversion_deck(header, netlist)),
                pool.submit(simulate, folder, "transimpedance", transimpedance_deck(header, netlist))]
        for job in jobs:
            job.result()
    frontend.command_iq(folder, OFFSET)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"error: {error}")
