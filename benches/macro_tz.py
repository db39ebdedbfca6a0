"""The transimpedance bench (benches/tz.sp) on the whole extracted macro with its wells' junctions.

At signoff's corner, in $SIGNOFF_DIR: $SIGNOFF_NETLIST, Magic's flat netlist of lynqor (capacitance
only), gets each isolated well's junction that the top instantiates (Magic extracts none, and ZB
and YR are nets inside the macro, so a deck can't add them from outside), and benches/tz.sp runs
on it in place of
spice/lynqor.spice. Its figures are printed as ngspice printed them: gain_dbohm, bw_mhz and
flatness_db at 0, 50 and 100 uA. Exits non-zero when a net is missing, ngspice fails or a figure
is missing or not a number.
"""

import math
import os
import pathlib
import re
import sys

import ngrun  # benches/ngrun.py, beside this file

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import lvsnet  # noqa: E402

FIGURES = ("gain_dbohm", "bw_mhz", "flatness_db")
CURRENTS = 3


class BenchError(Exception):
    pass


def deck(bench_text, header, netlist, bench_dir):
    """tz.sp with signoff's header and the macro's netlist in place of the estimated top; its other
    includes made absolute."""
    lines = bench_text.splitlines()
    if not lines:
        raise BenchError("the bench is empty")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    dropped = 0
    for line in lines[1:]:
        path = ngrun.include_of(line)
        if path and pathlib.PurePath(path).name == "lynqor.spice":
            dropped += 1
            continue
        out.append(ngrun.resolve(line, bench_dir))
    if dropped != 1:
        raise BenchError(f"the bench includes spice/lynqor.spice {dropped} times, not once")
    return "\n".join(out) + "\n"


def figures(log):
    """Each figure's printed values, in order: CURRENTS of each, finite numbers."""
    found = {name: [] for name in FIGURES}
    for name, value in re.findall(rf"^({'|'.join(FIGURES)})\s*=\s*(\S+)\s*$", log, re.M):
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} = {value}")
        found[name].append(number)
    for name, values in found.items():
        if len(values) != CURRENTS:
            raise BenchError(f"{name} printed {len(values)} times, not {CURRENTS}")
    return found


def junctions(top_text, wells_text, ports):
    """One diode line for each well junction that the top instantiates: the kit's diode of its
    subcircuit in the wells file (area and perimeter as drawn) on the extraction's names of the
    top's nets (a port keeps its name, an inner net is lower case, as signoff writes them)."""
    lines = []
    for inst, name, nodes in lvsnet.wells(top_text):
        sub_ports, body = lvsnet.subckt(wells_text, name)
        if len(body) != 1 or body[0][0].lower() != "d" or len(sub_ports) != len(nodes):
            raise lvsnet.NetError(f"{name}: not one diode on {len(nodes)} ports")
        d = body[0].split()
        where = dict(zip(sub_ports, [n if n in ports else n.lower() for n in nodes]))
        if d[1] not in where or d[2] not in where:
            raise lvsnet.NetError(f"{name}: the diode's nodes are not its ports")
        lines.append(" ".join([f"d{inst}", where[d[1]], where[d[2]]] + d[3:]))
    if not lines:
        raise lvsnet.NetError("the top instantiates no well junction")
    return lines


def with_wells(netlist_text, top_text, wells_text):
    """The macro's netlist with the top's well junctions before its .ends; each junction's nodes
    must be nets of the netlist."""
    ports, body = lvsnet.subckt(netlist_text, lvsnet.TOP)
    nets = set(ports)
    for line in body:
        nets.update(w for w in line.split()[1:] if "=" not in w)
    lines = junctions(top_text, wells_text, ports)
    for line in lines:
        for node in line.split()[1:3]:
            if node not in nets:
                raise lvsnet.NetError(f"the netlist has no net {node}")
    ends = re.findall(rf"^\.ends\s+{lvsnet.TOP}\s*$", netlist_text, re.M | re.I)
    if len(ends) != 1:
        raise lvsnet.NetError(f"{len(ends)} lines end the subcircuit {lvsnet.TOP}")
    head = "* the wells' junctions, added by benches/macro_tz.py (spice/lynqor_wells.spice)"
    return re.sub(rf"^\.ends\s+{lvsnet.TOP}\s*$", lambda m: "\n".join([head] + lines + [m.group(0)]),
                  netlist_text, count=1, flags=re.M | re.I)


def main():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run by signoff)")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = pathlib.Path(netlist).read_text()
        macro = folder / "lynqor_wells.spice"
        macro.write_text(with_wells(text, (ROOT / "spice/lynqor.spice").read_text(),
                                    (ROOT / "spice/lynqor_wells.spice").read_text()))
    except (OSError, lvsnet.NetError) as err:
        raise BenchError(f"the macro's netlist: {err}") from None
    (folder / "tz_macro.sp").write_text(
        deck((ROOT / "benches/tz.sp").read_text(), header, macro.resolve(), ROOT / "benches"))
    try:
        text = ngrun.run(folder, "tz_macro.sp", "tz_macro.log")
    except ngrun.RunError as err:
        raise BenchError(str(err)) from None
    found = figures(text)
    for k in range(CURRENTS):
        for name in FIGURES:
            print(f"{name} = {found[name][k]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"macro_tz bench: {error}", file=sys.stderr)
        sys.exit(1)
