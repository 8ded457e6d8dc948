#!/usr/bin/env python3
import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nicbuf import measure, model, trim  # noqa: E402
from nicbuf.spice import run as simulate  # noqa: E402

CORNERS = ("tt", "slow", "fast")
RANGES = (("high", 1), ("low", 0))
AMPLITUDES = (5e-6, 8e-6, 12.6e-6, 15.81e-6, 20e-6, 31.6e-6, 50e-6, 80e-6, 126e-6, 200e-6)
TRANSISTOR_AMPLITUDES = (15.81e-6, 50e-6)
PASSBAND = (100e3, 9e6)
STEP = 5e-12
OSDI = ROOT / "build" / "model" / "nicbuf.osdi"
CONFIG = "signoff/nicbuf.toml"


def signoff(arguments, log):
    """One signoff sim, its output kept beside its run folder; a failed run stops the sweep."""
    done = subprocess.run(["signoff", "sim", CONFIG, *arguments], cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"error: signoff sim {' '.join(arguments)} failed; see {log}")
    return done.stdout


def model_run(out, corner):
    """The model bench at one corner, which leaves the model's card and the run's header and cells."""
    folder = out / f"model_{corner}"
    signoff(["model_im3", "--corner", corner, "--out", str(folder)], out / f"model_{corner}.txt")
    run = folder / "spec" / "model_im3" / corner
    for name in ("model.inc", "header.spice"):
        if not (run / name).is_file():
            raise SystemExit(f"error: the model bench left no {name} in {run}")
    return run, folder / "spice"


def transistor_im3(out, corner, amplitude):
    """The channel's own im3 bench at one amplitude, from the run's values."""
    folder = out / f"im3_{corner}_{amplitude * 1e6:.2f}ua"
    signoff(["im3", "--corner", corner, "--at", f"tone={amplitude:g}", "--out", str(folder)], Path(f"{folder}.txt"))
    found = {}
    with (folder / "spec" / "values.csv").open() as handle:
        for record in csv.DictReader(handle):
            if record["row"] in ("im3_high", "im3_low"):
                found[record["row"].split("_")[1]] = float(record["value"])
    if sorted(found) != ["high", "low"]:
        raise SystemExit(f"error: {folder} holds no im3_high and im3_low values")
    return found


def deck(title, header, card, control):
    """The model alone, its decoder pins held at the levels that the decoder gives for high and code."""
    bits = {bit: f"(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))" for bit in range(4)}
    pins = ["vsupply vdd 0 {vdd}", "ven bias_en 0 {vdd}", "vlob lob 0 {vdd*high}"]
    for bit, value in bits.items():
        pins += [f"vtb{bit} tb{bit} 0 {{vdd*(1-{value})}}", f"vltb{bit} ltb{bit} 0 {{vdd*(1-(1-high)*{value})}}"]
    return "\n".join([
        f"* {title}", header, f".include {card}",
        "* the model's products at 5 uA lie about 140 dB below the tones, far below the kit decks' tolerances",
        ".option reltol=1e-6 abstol=1e-15 vntol=1e-9",
        ".param high=1", ".param code=8", ".param tone=50u", *pins,
        "nchannel inp inn outp outn bias_en lob tb3 tb2 tb1 tb0 ltb3 ltb2 ltb1 ltb0 vdd 0 nicbuf_corner",
        "rsource inp inn 1k", "csource inp inn 0.3p", "cloadp outp 0 1p", "cloadn outn 0 1p",
        "iin inn inp dc 0 ac 1",
        f"itone1 inn inp dc 0 sin(0 {{tone}} {model.TONES[0]})",
        f"itone2 inn inp dc 0 sin(0 {{tone}} {model.TONES[1]})",
        ".control", f"pre_osdi {OSDI}", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""])


def tones_control():
    control = []
    for name, high in RANGES:
        control += [f"alterparam high={high}", "alterparam tone=0", "reset", "save v(outp) v(outn)", "ac lin 1 3meg 3meg",
                    "let zt = v(outp) - v(outn)", f"wrdata zt3_{name}.dat zt"]
        for index, amplitude in enumerate(AMPLITUDES):
            control += [f"alterparam tone={amplitude:g}", "reset", "save v(outp) v(outn)",
                        f"tran {STEP:g} {2 / model.RESOLUTION:g} 0 {STEP:g}", "let vout = v(outp) - v(outn)",
                        f"wrdata tones_{name}_{index}.dat vout"]
    return control


def passband_control(codes, prefix):
    control = ["alterparam tone=0"]
    for name, high in RANGES:
        control += [f"alterparam high={high}", f"alterparam code={codes[name]}", "reset", "save v(outp) v(outn)",
                    "ac dec 100 10k 30meg", "let zt = v(outp) - v(outn)", f"wrdata {prefix}_{name}.dat zt"]
    return control


def im3_of(folder, name, index, amplitude):
    data = measure.read_wrdata(folder / f"tones_{name}_{index}.dat")
    transimpedance = float(np.abs(measure.read_wrdata(folder / f"zt3_{name}.dat")["zt"][0]))
    return model.im3_of_tones(data["time"].real, data["vout"].real, transimpedance, amplitude)


def level_db(path):
    data = measure.read_wrdata(path)
    return data["frequency"].real, 20 * np.log10(np.abs(data["zt"]))


def passband(path):
    """Corner, and the highest and lowest level from 100 kHz to 9 MHz against the level at 1 MHz."""
    frequency, level = level_db(path)
    reference = measure.value_at(frequency, level, 1e6)
    inside = (frequency >= PASSBAND[0]) & (frequency <= PASSBAND[1])
    edges = [measure.value_at(frequency, level, edge) for edge in PASSBAND]
    band = np.concatenate([level[inside], edges]) - reference
    return measure.corner_above(frequency, level, 1e6), float(band.max()), float(band.min())


def model_sweeps(out, corner, run, spiceinit):
    """The model's two-tone sweep and its trimmed passband at one corner."""
    os.environ["SPICE_USERINIT_DIR"] = str(spiceinit)
    folder = out / f"sweeps_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    header = (run / "header.spice").read_text()
    card = run / "model.inc"

    simulate(folder, "tones", deck(f"nicbuf model, two tones, {corner}", header, card, tones_control()))
    im3 = {(name, amplitude): im3_of(folder, name, index, amplitude)
           for name, _ in RANGES for index, amplitude in enumerate(AMPLITUDES)}

    # the trim procedure on the model: corner at mid-code, then the routine's code
    simulate(folder, "mid", deck(f"nicbuf model, mid-code, {corner}", header, card,
                                 passband_control({"high": trim.MID_CODE, "low": trim.MID_CODE}, "mid")))
    measured = {name: passband(folder / f"mid_{name}.dat")[0] for name, _ in RANGES}
    found = trim.codes(measured)
    codes = {name: result.code for name, result in found.items()}
    simulate(folder, "trimmed", deck(f"nicbuf model, trimmed, {corner}", header, card, passband_control(codes, "trimmed")))
    bands = {name: passband(folder / f"trimmed_{name}.dat") for name, _ in RANGES}
    return im3, measured, found, bands


def main():
    parser = argparse.ArgumentParser(description="IM3 against amplitude and the passband on the model, with the channel's own im3 beside it")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sweeps")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "runs")
    parser.add_argument("--jobs", type=int, default=6)
    arguments = parser.parse_args()
    if not OSDI.is_file():
        raise SystemExit(f"error: {OSDI} is missing; make model builds it")
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    # transistor im3 and the model bench, side by side
    with ThreadPoolExecutor(arguments.jobs) as pool:
        points = {(corner, amplitude): pool.submit(transistor_im3, out, corner, amplitude)
                  for corner in CORNERS for amplitude in TRANSISTOR_AMPLITUDES}
        runs = {corner: pool.submit(model_run, out, corner) for corner in CORNERS}
        runs = {corner: job.result() for corner, job in runs.items()}
        points = {key: job.result() for key, job in points.items()}
    results = {corner: model_sweeps(out, corner, *runs[corner]) for corner in CORNERS}

    rows = []
    lines = ["IM3 against amplitude, input-referred at 3 MHz, dB below one tone (tones at 61.5 and 120 MHz, code 8)", ""]
    lines.append("| Corner | Range | " + " | ".join(f"{amplitude * 1e6:g} uA" for amplitude in AMPLITUDES) + " |")
    lines.append("|---" * (len(AMPLITUDES) + 2) + "|")
    for corner in CORNERS:
        im3 = results[corner][0]
        for name, _ in RANGES:
            lines.append(f"| {corner} | {name} | " + " | ".join(f"{im3[name, amplitude]:.1f}" for amplitude in AMPLITUDES) + " |")
            rows += [(corner, name, "model", amplitude * 1e6, im3[name, amplitude]) for amplitude in AMPLITUDES]
            rows += [(corner, name, "transistors", amplitude * 1e6, points[corner, amplitude][name]) for amplitude in TRANSISTOR_AMPLITUDES]
    lines += ["", "Transistor channel (bench im3, extracted core, other blocks schematic) beside the model at the same amplitudes", ""]
    lines.append("| Corner | Range | " + " | ".join(f"{a * 1e6:g} uA transistors | model" for a in TRANSISTOR_AMPLITUDES) + " |")
    lines.append("|---" * (2 * len(TRANSISTOR_AMPLITUDES) + 2) + "|")
    for corner in CORNERS:
        im3 = results[corner][0]
        for name, _ in RANGES:
            cells = [f"{points[corner, a][name]:.1f} | {im3[name, a]:.1f}" for a in TRANSISTOR_AMPLITUDES]
            lines.append(f"| {corner} | {name} | " + " | ".join(cells) + " |")

    lines += ["", f"Passband on the model from {PASSBAND[0] / 1e3:g} kHz to {PASSBAND[1] / 1e6:g} MHz against the level at 1 MHz, "
              "trimmed by nicbuf.trim from the model's own corner at mid-code", ""]
    lines.append("| Corner | Range | Corner at mid-code (MHz) | Code | Trimmed corner (MHz) | Highest (dB) | Lowest (dB) | Ripple (dB) |")
    lines.append("|---" * 8 + "|")
    for corner in CORNERS:
        _, measured, found, bands = results[corner]
        for name, _ in RANGES:
            corner_hz, highest, lowest = bands[name]
            clamped = f" (clamped at {found[name].clamped})" if found[name].clamped else ""
            lines.append(f"| {corner} | {name} | {measured[name] / 1e6:.3f} | {found[name].code}{clamped} | "
                         f"{corner_hz / 1e6:.3f} | {highest:+.3f} | {lowest:+.3f} | {highest - lowest:.3f} |")

    arguments.record.mkdir(parents=True, exist_ok=True)
    commands = ["make sweeps, which ran:"]
    commands += [f"  signoff sim {CONFIG} model_im3 --corner {corner}, then the model's decks in build/sweeps/sweeps_{corner}" for corner in CORNERS]
    commands += [f"  signoff sim {CONFIG} im3 --corner {corner} --at tone={a:g}" for corner in CORNERS for a in TRANSISTOR_AMPLITUDES]
    (arguments.record / "sweeps.txt").write_text("\n".join(commands + [""] + lines) + "\n")
    with (arguments.record / "im3_sweep.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "range", "source", "tone_ua", "im3_db"])
        writer.writerows((corner, name, source, f"{tone:g}", f"{value:.2f}") for corner, name, source, tone, value in rows)
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model.ModelError, trim.TrimError) as error:
        sys.exit(f"error: {error}")
