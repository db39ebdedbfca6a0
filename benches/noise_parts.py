#!/usr/bin/env python3
"""Largest noise contributors, referred to the input.

Reads the integrated noise that ngspice prints from its noise2 plot (noise_parts.txt in the run
folder, or --file) and prints each of the largest devices' share of the input noise as
`noise_CELL_DEVICE_na = value`, in nA rms, largest first.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

LEAF = re.compile(r"(\.(id|1overf|rd|rs|rg|igs|igd|igb|rbpb|rbpd|rbps|rbdb|rbsb)|_(thermal|1overf|id|rs))$")
DEVICE = re.compile(r"xdut\.(x\w+)\.(x\w+)")
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def parts(text):
    """Input-referred rms of each device (cell, device) in nA, and the input total in nA."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SystemExit(f"unparsed value in line: {line.strip()}")
    if "onoise_total" not in values or "in_rms_na" not in values:
        raise SystemExit("onoise_total or in_rms_na missing")
    out_total, in_total = values["onoise_total"], values["in_rms_na"]
    if out_total <= 0 or in_total <= 0:
        raise SystemExit("total noise is not positive")
    power = {}
    for name, value in values.items():
        if not name.startswith("onoise_total") or not LEAF.search(name):
            continue
        device = DEVICE.search(name)
        if device is not None:
            key = device.groups()
        else:
            element = LEAF.sub("", name[len("onoise_total"):]).lstrip("._")
            if not element:
                raise SystemExit(f"no device in {name}")
            key = ("xbench", "x" + element.split(".")[0])
        power[key] = power.get(key, 0.0) + value * value
    if not power:
        raise SystemExit("no device noise found")
    shares = {key: in_total * math.sqrt(p) / out_total for key, p in power.items()}
    return shares, in_total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default=None)
    parser.add_argument("--count", type=int, default=10)
    args = parser.parse_args(argv)
    path = Path(args.file) if args.file else Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_parts.txt"
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    shares, total = parts(path.read_text())
    for (cell, device), value in sorted(shares.items(), key=lambda item: -item[1])[:args.count]:
        print(f"noise_{cell[1:]}_{device[1:]}_na = {value:.4g}")
    print(f"noise_listed_pct = {100 * sum(v * v for v in sorted(shares.values())[-args.count:]) / total ** 2:.4g}")


if __name__ == "__main__":
    sys.exit(main())
