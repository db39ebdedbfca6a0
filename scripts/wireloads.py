"""The top's estimated wire loads against the macro's extraction of the same nets.

    python3 scripts/wireloads.py TOP.spice MACRO.spice BLOCK.spice ... [--markdown]

spice/lynqor.spice loads each net between blocks with an estimate (c... NET REF {cw_...}) for the
runs of signoff/lynqor.toml, whose blocks are extracted alone. The macro's extraction (Magic, flat,
capacitance only) holds the same nets with the wires between the blocks; a net's top wiring is its
whole capacitance there (every capacitor on it, coupling included) less the capacitance that the
blocks' own extractions give its ports. Each estimate must be at least that: prints one line a
net (estimate, macro, blocks, top wiring, verdict) and exits 1 when one is low, 2 when a file, a
net, a port or a parameter is missing or a line can't be read.
"""

import argparse
import collections
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lvsnet  # noqa: E402

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "": 1.0}


class LoadError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale letter (10f, 2.5e-14)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(f|p|n|a)?", text.strip(), re.I)
    if not match:
        raise LoadError(f"not a capacitance: {text}")
    return float(match.group(1)) * UNITS[(match.group(2) or "").lower()]


def params(text):
    """The top file's .param values."""
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, val in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                found[name] = val
    return found


def capacitance(text, name):
    """Each net's capacitance in subcircuit name of an extraction: the sum of its capacitors."""
    ports, body = lvsnet.subckt(text, name)
    total = collections.Counter()
    for line in body:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) != 4:
            raise LoadError(f"{name}: capacitor not as 'cNAME a b value': {line}")
        c = value(words[3])
        total[words[1]] += c
        total[words[2]] += c
    return ports, total


def estimates(top_text):
    """(net, estimate in F, parameter) for each capacitor of the top, its net joined through the
    top's resistors; (instance, subcircuit, nodes) of each block."""
    ports, kept, find = lvsnet.joined(top_text)
    values = params(top_text)
    _, body = lvsnet.subckt(top_text, lvsnet.TOP)
    loads = []
    for line in body:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        match = re.fullmatch(r"\{(\w+)\}", words[3])
        if not match or match.group(1) not in values:
            raise LoadError(f"estimate without a parameter: {line}")
        loads.append((find(words[1]), value(values[match.group(1)]), match.group(1)))
    blocks = [(w[0], w[-1], [find(n) for n in w[1:-1]]) for w in kept
              if not lvsnet.WELL.match(w[-1])]
    return ports, loads, blocks


def compare(top_text, macro_text, block_texts):
    """Rows (net, parameter, estimate, macro, blocks, top wiring) in F, one a load of the top."""
    ports, loads, blocks = estimates(top_text)
    _, macro = capacitance(macro_text, lvsnet.TOP)
    extracted = {}
    for text in block_texts:
        for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I):
            extracted[name] = capacitance(text, name)
    rows = []
    for net, estimate, param in loads:
        name = net if net in ports else net.lower()
        if name not in macro:
            raise LoadError(f"the macro's extraction has no net {name}")
        own = 0.0
        for inst, cell, nodes in blocks:
            if cell not in extracted:
                raise LoadError(f"no extraction of {cell}")
            cell_ports, cell_caps = extracted[cell]
            if len(cell_ports) != len(nodes):
                raise LoadError(f"{inst}: {len(nodes)} nodes, {cell} has {len(cell_ports)} ports")
            for port in {p for p, n in zip(cell_ports, nodes) if n == net}:
                own += cell_caps[port]
        rows.append((net, param, estimate, macro[name], own, macro[name] - own))
    if not rows:
        raise LoadError("the top has no estimated load")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("top")
    parser.add_argument("macro")
    parser.add_argument("blocks", nargs="+")
    parser.add_argument("--markdown", action="store_true", help="a table for the datasheet")
    args = parser.parse_args(argv)
    try:
        rows = compare(pathlib.Path(args.top).read_text(), pathlib.Path(args.macro).read_text(),
                       [pathlib.Path(p).read_text() for p in args.blocks])
    except (OSError, LoadError, lvsnet.NetError) as err:
        print(f"wireloads: {err}", file=sys.stderr)
        return 2
    low = [r for r in rows if r[2] < r[5]]
    if args.markdown:
        print("| net | estimate | fF | macro fF | blocks fF | top wiring fF | |")
        print("|---|---|---:|---:|---:|---:|---|")
    for net, param, est, macro, own, top in rows:
        verdict = "low" if est < top else "ok"
        if args.markdown:
            print(f"| {net} | {param} | {est*1e15:.1f} | {macro*1e15:.1f} | {own*1e15:.1f} | "
                  f"{top*1e15:.1f} | {verdict} |")
        else:
            print(f"{net:4s} {param:8s} estimate {est*1e15:7.1f} fF  macro {macro*1e15:8.1f}  "
                  f"blocks {own*1e15:8.1f}  top wiring {top*1e15:7.1f}  {verdict}")
    return 1 if low else 0


if __name__ == "__main__":
    sys.exit(main())
