"""Prints the README's tables of results from the values that `signoff run` leaves in build/signoff."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rows_of(config):
    """{row: spec} of a configuration and the files it includes, in their order."""
    text = tomllib.loads((ROOT / config).read_text())
    rows = {}
    included = text.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows.update(rows_of(path))
    for spec in text.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def limit(spec):
    low, high = spec.get("min"), spec.get("max")
    text = f"{low:g} to {high:g}" if low is not None and high is not None else f"at least {low:g}" if low is not None else f"at most {high:g}" if high is not None else "reported"
    if spec.get("statistic") == "3sigma":
        text += ", mean and 3 sigma"
    elif spec.get("samples"):
        text += f", each of {spec['samples']} draws"
    return text + " (stretch)" * bool(spec.get("stretch"))


def cell(values):
    if not values:
        return "not run"
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


SOURCES = {
    "model": "model, parameters from block runs",
    "logic": "RTL in Icarus, and the model",
    "flow": "routed netlist",
}
CHANNEL = "extracted core, other blocks schematic"
FRONT_END = {
    "iq": "gm stage, lo generator, mixer and buffers on transistors, biquads from an ac run",
    "nf": "estimate from .noise, mixer time-averaged",
    "iip3": "model: gm stage on transistors, ideal mixer, channels' Verilog-A model",
    "power": "whole front end on transistors",
    "lo": "lo generator schematic into the mixer",
}


def source(spec, config="signoff/nicbuf.toml"):
    bench = spec["figure"].split(".")[0]
    if Path(config).stem == "iq":
        return FRONT_END.get(bench, CHANNEL), bench
    return SOURCES.get(bench, CHANNEL), bench


def table(config, corners, datasheet=False):
    values_path = ROOT / "build" / "signoff" / Path(config).stem / "spec" / "values.csv"
    if not values_path.exists():
        sys.exit(f"error: {values_path} is missing; run signoff run {config} first")
    found = {}
    with values_path.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            corner = corner if corner in corners else None
            if corner is None:
                sys.exit(f"error: {values_path}: no corner in {record['where']!r}")
            found.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    specs = rows_of(config)
    extra = ["Source", "Bench"] if datasheet else []
    lines = ["| Row | Limit | " + " | ".join(corners + ["Unit"] + extra) + " |", "|---" * (len(corners) + 3 + len(extra)) + "|"]
    for name, spec in specs.items():
        if name not in found:
            continue
        cells = [cell(found[name].get(corner, [])) for corner in corners] + [spec.get("unit", "")]
        if datasheet:
            cells += list(source(spec, config))
        lines.append(f"| {name} | {limit(spec)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/results.py")
    parser.add_argument("config", nargs="?", default="signoff/nicbuf.toml")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"])
    parser.add_argument("--datasheet", action="store_true", help="add each row's source and bench")
    arguments = parser.parse_args()
    print(table(arguments.config, arguments.corners, arguments.datasheet))


if __name__ == "__main__":
    main()
