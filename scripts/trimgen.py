#!/usr/bin/env python3
"""Type out the trim's device table, xschem/lynqor_trim.dev (then scripts/schgen.py types the schematic).

Each bit k is a switch over 2^k strings of SERIES of MNT's finger (nfet_01v8_lvt, L 0.5, W 4 um, gate
NB) in series: 2^k fingers a device, SERIES devices deep. One string carries 1/SERIES of an MNT finger,
about 1.4 uA at tt, 0.8 to 1 mV a step at X. The half-scale that balances bit 4 at code 10000 (MH0..MH3,
the same finger, 9 wide and 4 deep) sinks HD, the Y side of the core's pair, through the core's cascode
MHC; it sits here beside the units, so that units and half-scale form one array on one ground tap.

The array (layout/lynqor_trim.tcl) is nine strips, one a series position j: strip j holds the
fingers of MU0_j..MU4_j (31) and one finger of each of MH0..MH3 (4), in groups mirrored about the
strip's centre (GROUPS), a separator finger between groups and an end finger at each end. The
separators and end fingers are dummies (gate on VSS), typed out here with the nets that the strip
gives them: a separator lies between two groups' edge columns, an end finger has both sides on its
end column.
"""
from pathlib import Path

SERIES = 9

lines = [
    "# typed out by scripts/trimgen.py: edit the script, not this table",
    ".ports VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NB TN HD",
    "# half-scale on the Y side (HD, through the core's MHC): balances bit 4 at code 10000",
    "MH0 nfet_01v8_lvt HD NB H1 VSS L=0.5 W=36 nf=9 ; MNT's finger, 9 wide and 4 deep: 9/4 of a finger, set for zero at tt",
    "MH1 nfet_01v8_lvt H1 NB H2 VSS L=0.5 W=36 nf=9 ; in series",
    "MH2 nfet_01v8_lvt H2 NB H3 VSS L=0.5 W=36 nf=9 ; in series",
    "MH3 nfet_01v8_lvt H3 NB VSS VSS L=0.5 W=36 nf=9 ; in series",
]
for k in range(5):
    n = 2 ** k
    lines.append(f"# bit {k}: {n} unit string{'s' if n > 1 else ''}")
    lines.append(f"MS{k} nfet_01v8 TN TRIM{k} T{k}_0 VSS L=0.15 W=0.42 nf=1 ; bit {k} switch, on at TRIM{k} = VDD")
    for j in range(SERIES):
        top = f"T{k}_{j}"
        bottom = "VSS" if j == SERIES - 1 else f"T{k}_{j + 1}"
        reason = (f"{n} of MNT's finger, {SERIES} in series: 1/{SERIES} of its current a string"
                  if j == 0 else "in series")
        lines.append(f"MU{k}_{j} nfet_01v8_lvt {top} NB {bottom} VSS L=0.5 W={4 * n} nf={n} ; {reason}")
# one strip, left to right: (bit or half-scale side, fingers); bit 0 in the middle, every other
# group mirrored, so each bit's and the half-scale's fingers are centred in every strip
GROUPS = [(4, 8), (3, 4), (2, 2), (1, 1), ("HL", 2), (0, 1), ("HR", 2), (1, 1), (2, 2), (3, 4), (4, 8)]
HALF = {"HL": ["HD", "H1", "H2"], "HR": ["H2", "H3", "VSS"]}


def node(k, m):
    return "VSS" if m == SERIES else f"T{k}_{m}"


def columns(j):
    """Column nets of strip j: the groups' columns, each group's columns alternating between
    series nodes j and j+1 so that node j+1 sits on the same columns in strips j and j+1."""
    cols = []
    for k, n in GROUPS:
        for r in range(n + 1):
            cols.append(HALF[k][r] if k in HALF else node(k, j + (r + j) % 2))
    return cols


lines.append("# dummies of the array's strips (layout/lynqor_trim.tcl): off, gate on VSS")
for j in range(SERIES):
    cols = columns(j)
    lines.append(f"DE{j}L nfet_01v8_lvt {cols[0]} VSS {cols[0]} VSS L=0.5 W=4 nf=1 ; "
                 f"end finger of strip {j}, on its end column")
    edge = 0
    for i, (k, n) in enumerate(GROUPS[:-1]):
        edge += n + 1
        lines.append(f"DS{j}_{i} nfet_01v8_lvt {cols[edge - 1]} VSS {cols[edge]} VSS L=0.5 W=4 nf=1 ; "
                     f"separator in strip {j} between two groups' edge columns")
    lines.append(f"DE{j}R nfet_01v8_lvt {cols[-1]} VSS {cols[-1]} VSS L=0.5 W=4 nf=1 ; "
                 f"end finger at the other end")
Path(__file__).resolve().parent.parent.joinpath("xschem", "lynqor_trim.dev").write_text("\n".join(lines) + "\n")
