#!/usr/bin/env python3
"""Joins the fingers that Magic extracts one by one into one kit instance a device, with m.

The two-tone bench ran past 40 minutes with one PSP instance a finger and took about ten
with one a device, so the channel benches simulate this netlist. Wiring capacitance is
kept as extracted.

Each instance keeps the drawn finger width and takes m, which the kit's subcircuit passes
to PSP only when as is left out. Its junctions then come from the kit's formula, with z1
set so that the mean of drain and source area equals Magic's.
"""
import argparse
import pathlib
import re
import sys

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def merge(lines):
    merged, groups = [], {}
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or words[5] not in MODELS:
            merged.append(line)
            continue
        drain, gate, source, body = words[1:5]
        params = dict(word.split("=", 1) for word in words[6:])
        if int(params.get("ng", "1")) != 1 or "m" in params:
            raise ValueError(f"expected one finger a device: {line}")
        if drain > source:
            drain, source = source, drain
        key = (words[5], drain, gate, source, body, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"count": 0, "ad": 0.0, "as": 0.0, "at": len(merged)}
            merged.append(None)
        group = groups[key]
        group["count"] += 1
        for name in ("ad", "as"):
            group[name] += number(params[name])

    for index, (key, group) in enumerate(groups.items()):
        model, drain, gate, source, body, width, length = key
        count = group["count"]
        end = (group["ad"] + group["as"]) / 2 / count / number(width)
        merged[group["at"]] = (
            f"XM{index} {drain} {gate} {source} {body} {model} w={width} l={length} ng=1 m={count} "
            f"z1={end * 1e6:.5g}u pre_layout=0"
        )
    return merged, sum(group["count"] for group in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("merged", type=pathlib.Path)
    arguments = parser.parse_args()

    text = arguments.extracted.read_text()
    if "\n+" in text:
        sys.exit(f"{arguments.extracted}: continuation lines are not expected")
    merged, fingers, devices = merge(text.splitlines())
    if not devices:
        sys.exit(f"{arguments.extracted}: no transistor found")
    arguments.merged.write_text("\n".join(merged) + "\n")
    print(f"{arguments.merged}: {fingers} fingers in {devices} devices")


if __name__ == "__main__":
    main()
