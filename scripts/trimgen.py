#!/usr/bin/env python3
"""Type out the trim's device table, xschem/lynqor_trim.dev (then scripts/schgen.py types the schematic).

Each bit k is a switch over 2^k strings of SERIES of MNT's finger (nfet_01v8_lvt, L 0.5, W 4 um, gate
NB) in series: 2^k fingers a device, SERIES devices deep. One string carries 1/SERIES of an MNT finger,
about 1.4 uA at tt, 0.8 to 1 mV a step at X. The half-scale that balances bit 4 at code 10000 (MH0..MH3,
the same finger, 9 wide and 4 deep) sinks HD, the Y side of the core's pair, through the core's cascode
MHC; it sits here beside the units, so that units and half-scale form one array on one ground tap.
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
Path(__file__).resolve().parent.parent.joinpath("xschem", "lynqor_trim.dev").write_text("\n".join(lines) + "\n")
