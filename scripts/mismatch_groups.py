#!/usr/bin/env python3
"""Netlists with mismatch left on one group of devices only.

Usage: mismatch_groups.py GROUP [--netlists build/netlist] [--out build/records]

The kit's devices take their mismatch draw divided by sqrt(mult), where mult is an instance
parameter that does not scale the device (m does). Every device outside GROUP gets mult=1e12,
which leaves its nominal behaviour and removes its draw; the run of the offset bench on these
netlists then gives that group's share of the offset sigma.
"""
import argparse
import re
import sys
from pathlib import Path

CELLS = ["lynqor_bias", "lynqor_vref", "lynqor_core", "lynqor_trim", "lynqor_zbuf", "lynqor_obuf"]

# cell and instance patterns of each group; the core's end-finger dummies (XDN*, XDP*, XDD*) are in
# none: they are off, and their draw stays out of every group's run
GROUPS = {
    "pair": {"lynqor_core": r"XM(N|P)[12]"},
    "tails": {"lynqor_core": r"XM(NT|PT)"},
    "load": {"lynqor_core": r"XM(DL|DC|L|S|SC|NC)|XRPL"},
    "branch": {"lynqor_core": r"XM(C|X|F|Z|0)|XR(X|F|0|Z|C)"},
    "lines": {"lynqor_bias": r".*"},
    "trim": {"lynqor_trim": r".*", "lynqor_core": r"XMHC"},
    "buffers": {"lynqor_zbuf": r".*", "lynqor_obuf": r".*", "lynqor_vref": r".*"},
}

QUIET = "mult=1e12"


def silence(text, keep):
    """Set mult=1e12 on every device instance whose name does not match keep (None: all)."""
    out, current = [], None
    for line in text.splitlines(keepends=True):
        if re.match(r"X\S+\s", line):
            current = line.split()[0]
        elif not line.startswith("+"):
            current = None
        if current is not None and (keep is None or not re.fullmatch(keep, current)):
            line = re.sub(r"\bmult=1\b", QUIET, line)
        out.append(line)
    return "".join(out)


def write(group, netlists, out):
    if group not in GROUPS:
        raise SystemExit(f"unknown group {group}; groups: {', '.join(GROUPS)}")
    target = Path(out) / group
    target.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        source = Path(netlists) / f"{cell}.spice"
        if not source.is_file():
            raise SystemExit(f"missing netlist {source}")
        text = source.read_text()
        if f".subckt {cell}" not in text:
            raise SystemExit(f"{source} holds no subcircuit {cell}")
        (target / f"{cell}.spice").write_text(silence(text, GROUPS[group].get(cell)))
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("group")
    parser.add_argument("--netlists", default="build/netlist")
    parser.add_argument("--out", default="build/records")
    args = parser.parse_args(argv)
    print(write(args.group, args.netlists, args.out))


if __name__ == "__main__":
    sys.exit(main())
