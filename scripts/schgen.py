#!/usr/bin/env python3
"""Type out an xschem schematic from a device table.

Usage: schgen.py xschem/CELL.dev [...] writes xschem/CELL.sch beside each table.

A table holds one device a line, `NAME MODEL NET... KEY=VALUE... ; reason`, a `.ports` line, and
`#` comments. Nets are given in the kit's pin order: MOS d g s b, resistor p m b, capacitor c0 c1,
diode anode cathode. Each device is placed on a grid with a label on every pin (no wires) and its
reason as text beside it.
"""
import sys
from pathlib import Path

MOS_AREA = {
    "ad": "'int((nf+1)/2) * W/nf * 0.29'", "pd": "'2*int((nf+1)/2) * (W/nf + 0.29)'",
    "as": "'int((nf+2)/2) * W/nf * 0.29'", "ps": "'2*int((nf+2)/2) * (W/nf + 0.29)'",
    "nrd": "'0.29 / W'", "nrs": "'0.29 / W'",
}

# pin offsets of the kit's symbols, in table order
PINS = {
    "nfet": [("d", 20, -30, 1), ("g", -20, 0, 0), ("s", 20, 30, 1), ("b", 20, 0, 1)],
    "pfet": [("d", 20, 30, 1), ("g", -20, 0, 0), ("s", 20, -30, 1), ("b", 20, 0, 1)],
    "res": [("p", 0, -30, 1), ("m", 0, 30, 1), ("b", -20, 0, 0)],
    "cap": [("c0", 0, -30, 1), ("c1", 0, 30, 1)],
    "diode": [("a", 0, 30, 1), ("c", 0, -30, 1)],
}

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def parse(path):
    ports, devices = [], []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        body, _, reason = raw.partition(";")
        words = body.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == ".ports":
            ports = words[1:]
            continue
        if len(words) < 4:
            raise SystemExit(f"{path}:{number}: too few fields")
        nets = [w for w in words[2:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[2:] if "=" in w)
        devices.append((words[0], words[1], nets, params, reason.strip()))
    if not ports:
        raise SystemExit(f"{path}: no .ports line")
    return ports, devices


def kind(model):
    for key in ("nfet", "pfet", "res", "cap", "diode"):
        if model.startswith(key):
            return key
    raise SystemExit(f"unknown model {model}")


def instance(name, model, params):
    k = kind(model)
    if k in ("nfet", "pfet"):
        fields = [f"name={name}", f"L={params['L']}", f"W={params['W']}", f"nf={params.get('nf', 1)}",
                  f"mult={params.get('mult', 1)}"]
        fields += [f'{key}="{value}"' for key, value in MOS_AREA.items()]
        fields += ["sa=0 sb=0 sd=0", f"model={model}", "spiceprefix=X"]
        return f"sky130_fd_pr/{model}.sym", " ".join(fields)
    if k == "res":
        return (f"sky130_fd_pr/{model}.sym",
                f"name={name} W={params['W']} L={params['L']} model={model} spiceprefix=X "
                f"mult={params.get('mult', 1)}")
    if k == "cap":
        return (f"sky130_fd_pr/{model}.sym",
                f"name={name} model={model} W={params['W']} L={params['L']} "
                f"MF={params.get('MF', 1)} spiceprefix=X")
    return ("sky130_fd_pr/diode.sym",
            f"name={name} model=model__parasitic__{model} area={params['area']} "
            f"perim={params['perim']} spiceprefix=X")


def write(path):
    ports, devices = parse(path)
    lines = [HEADER.rstrip("\n"),
             f"T {{typed out by scripts/schgen.py from {Path(path).name}; edit the table}} "
             "-400 -700 0 0 0.3 0.3 {}"]
    for index, port in enumerate(ports):
        lines.append(f"C {{devices/iopin.sym}} -400 {-600 + 20 * index} 0 0 "
                     f"{{name=p{index + 1} lab={port}}}")
    for index, (name, model, nets, params, reason) in enumerate(devices):
        x, y = 400 * (index % 5), 200 * (index // 5)
        symbol, fields = instance(name, model, params)
        pins = PINS[kind(model)]
        if len(nets) != len(pins):
            raise SystemExit(f"{path}: {name} has {len(nets)} nets, {model} takes {len(pins)}")
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{fields}}}")
        for (pin, dx, dy, flip), net in zip(pins, nets):
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                         f"{{name=l{name}{pin} lab={net}}}")
        if reason:
            lines.append(f"T {{{reason}}} {x + 50} {y - 20} 0 0 0.2 0.2 {{}}")
    Path(path).with_suffix(".sch").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    for table in sys.argv[1:]:
        write(table)
