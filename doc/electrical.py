"""Writes doc/electrical.md, the datasheet's electrical table, from a whole sign-off run.

Inputs:
- RUN/spec/values.csv (row, where, value, unit, netlist): every value the run printed, by row
- RUN/report.json: the status of each row and, for rows with no figure, the reason and the pending text
- the configuration (--config, default signoff/lynqor.toml, with the limits file it includes): the
  corners and each [[spec]] row's figure, about, limits, unit, corners, samples and statistic

One table line a specification row, in the configuration's order:
- Min and Max: the least and greatest of all values the row has, over its corners, samples and
  every value a bench prints at one corner (bw_mhz, zin_ohm and pm_deg at 0, 50 and 100 uA).
- Typical: the values at tt, in the order the bench prints them; for a row not judged at tt, the
  values at the one corner where it is judged; none for a row judged at several corners but not tt.
  A row with a statistic (offset_sigma: sigma of 50 samples) gives that statistic; a row whose
  every sample is judged (headroom) gives the mean of its samples, named as such.
- Netlist: the values.csv netlist column (schematic or extracted); where it says schematic and
  the runs' cells.spice give cells as extracted, those cells are named beside it.
- Status: the word that report.json gives for the row (met, missed, no figure, met as a stretch row).
A row with no value says "no figure" and gives report.json's reason in a note below the table.
A values.csv line that is garbled, names a row or corner the configuration lacks, or gives another
unit, and a missing or unreadable input, stop the script with a message and exit status 1.
"""

import argparse
import datetime
import json
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STATUS = {"pass": "met", "fail": "missed", "error": "no figure", "open": "open"}


sys.path.insert(0, str(ROOT / "scripts"))

import signoff_run  # noqa: E402
from signoff_run import corner_of, load_config  # noqa: E402

TableError = signoff_run.RunError


def read_values(path, config):
    """values.csv as {row name: [(corner, where, value, netlist), ...]} in the file's order."""
    path = pathlib.Path(path)
    rows = {row["name"]: row for row in config["rows"]}
    values = {}
    for line in signoff_run.read_values(path):
        number, name, unit, netlist = line["line"], line["row"], line["unit"], line["netlist"]
        if name not in rows:
            raise TableError(f"{path}: line {number} names row {name!r}, which the configuration lacks")
        if unit != rows[name].get("unit", unit):
            raise TableError(f"{path}: line {number}: unit {unit!r}, the row gives {rows[name]['unit']!r}")
        if not netlist:
            raise TableError(f"{path}: line {number}: no netlist")
        corner = corner_of(line["where"], config["corners"])
        judged = rows[name].get("corners", list(config["corners"]))
        if corner not in judged:
            raise TableError(f"{path}: line {number}: row {name} has a value at {corner}, where it is not judged")
        values.setdefault(name, []).append((corner, line["where"], line["value"], netlist))
    return values


def read_report(path):
    path = pathlib.Path(path)
    try:
        with open(path) as handle:
            report = json.load(handle)
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec.get("notes", []))
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"cannot read {path}: {error!r}")
    return {"report": report, "items": items, "notes": notes}


def number(value):
    """Four significant digits, no exponent for datasheet magnitudes."""
    if value == 0:
        return "0"
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none"
    return text + (" (stretch)" if row.get("stretch") else "")


def summarise(row, found, corners):
    """Min, typical and max cells of one row from its values [(corner, where, value, netlist)]."""
    if not found:
        return {"min": "no figure", "typ": "no figure", "max": "no figure", "corners": []}
    values = [value for _, _, value, _ in found]
    at = [corner for corner in corners if any(corner == entry[0] for entry in found)]
    judged = row.get("corners", list(corners))
    if "tt" in judged:
        where = "tt"
    elif len(judged) == 1:
        where = judged[0]
    else:
        where = None
    typical = [value for corner, _, value, _ in found if corner == where]
    samples = row.get("samples")
    if where is None:
        typ = f"not judged at tt ({', '.join(judged)})"
    elif not typical:
        typ = f"no figure at {where}"
    elif samples and not row.get("statistic"):
        mean = sum(typical) / len(typical)
        typ = f"{number(mean)} (mean of {len(typical)} samples{', ' + where if where != 'tt' else ''})"
    else:
        typ = " / ".join(number(value) for value in typical)
        labels = sorted({text.split(",", 1)[1].strip() for corner, text, _, _ in found
                         if corner == where and "," in text})
        details = labels + ([where] if where != "tt" else [])
        if details:
            typ += f" ({', '.join(details)})"
    span = f" of {len(values)} samples" if samples and not row.get("statistic") else ""
    return {"min": number(min(values)) + span, "typ": typ, "max": number(max(values)) + span, "corners": at}


def status_text(row, report):
    item = report["items"].get(row["name"])
    if item is not None:
        return STATUS.get(item.get("status"), str(item.get("status")))
    prefix = f"stretch row {row['name']}, "
    for note in report["notes"]:
        if note.startswith(prefix):
            return note[len(prefix):].split(":")[0] + " (stretch)"
    return "not in report.json"


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def extracted_cells(spec):
    """Cells that a run's cells.spice files give as extracted ("* NAME, extracted by Magic")."""
    cells = set()
    for path in sorted(pathlib.Path(spec).glob("*/*/cells.spice")):
        with open(path) as handle:
            for line in handle:
                if line.startswith("* ") and line.rstrip().endswith(", extracted by Magic"):
                    cells.add(line[2:].split(",")[0].strip())
    return sorted(cells)


def render(config, values, report, run_text, source, spec):
    corners = config["corners"]
    lines = [
        f"Generated by doc/electrical.py from {run_text} ({source}); edit the generator, not this file.",
        "",
        "# Lynqor electrical characteristics",
        "",
        f"Every figure below is a value that {run_text} printed, one line a row of the specification",
        f"table ({_relative(config['path'])} and the limits file it includes). Min and max are over the",
        "corners, the samples and each value a bench prints at a corner (bandwidth and input impedance at",
        "0, 50 and 100 uA; the phase margin of each loop at each photocurrent). Typical is the value at tt,",
        "several values in the order the bench prints them; for a row judged elsewhere alone, the value",
        "there. Netlist is the word of the run's values.csv, status that of its report.json.",
        "",
        "| Corner | Process | VDD (V) | Temperature (C) | Resistors, capacitors |",
        "|---|---|---|---|---|",
    ]
    for name, corner in corners.items():
        rescap = ", ".join(f"{corner[key]}" for key in ("res", "cap") if key in corner) or "typical"
        lines.append(f"| {name} | {corner.get('process', '')} | {corner.get('vdd', '')} | "
                     f"{corner.get('temp', '')} | {rescap} |")
    extracted = ", ".join(extracted_cells(spec)) or "none"
    lines += ["", f"Cells simulated from their layout extraction (the runs' cells.spice): {extracted}."]
    for note in report["notes"]:
        if "simulated from the SPICE netlist" in note:
            lines += [f"From report.json: {note}."]
    lines += [
        "",
        "| Parameter | Condition | Limit | Min | Typical | Max | Unit | Netlist | Run, corners | Status |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    notes = []
    for row in config["rows"]:
        found = values.get(row["name"], [])
        summary = summarise(row, found, corners)
        netlist = ", ".join(sorted({entry[3] for entry in found})) or "none"
        if netlist == "schematic" and extracted != "none":
            # values.csv says schematic while any block is; name the extracted cells beside it
            netlist = f"{extracted} extracted, rest schematic"
        run_corners = ", ".join(summary["corners"] or row.get("corners", list(corners)))
        status = status_text(row, report)
        if not found:
            item = report["items"].get(row["name"], {})
            reason = item.get("text", "report.json gives no reason")
            if item.get("pending"):
                reason += f"; pending: {item['pending']}"
            notes.append(f"- {row['name']}: no figure. {reason}")
            status += f" (note {len(notes)})"
        lines.append("| " + " | ".join(cell(text) for text in [
            row["name"], row.get("about", ""), limit_text(row), summary["min"], summary["typ"],
            summary["max"], row.get("unit", ""), netlist, f"signoff run {_relative(config['path'])}: {run_corners}",
            status]) + " |")
    if notes:
        lines += ["", "Notes", ""] + notes
    return "\n".join(lines) + "\n"


def _relative(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="doc/electrical.md from a whole sign-off run")
    parser.add_argument("run", nargs="?", default="build/signoff/lynqor",
                        help="the run folder with report.json and spec/values.csv (default build/signoff/lynqor)")
    parser.add_argument("--config", default="signoff/lynqor.toml")
    parser.add_argument("--command", help="the command that made the run, for the first lines "
                        "(default: signoff run CONFIG; the table's run column gives signoff run CONFIG)")
    parser.add_argument("--output", default="doc/electrical.md")
    arguments = parser.parse_args(argv)
    run = pathlib.Path(arguments.run)
    try:
        config = load_config(arguments.config)
        report = read_report(run / "report.json")
        values = read_values(run / "spec" / "values.csv", config)
        stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
        run_text = arguments.command or f"signoff run {_relative(config['path'])}"
        source = f"{_relative(run)}, report.json of {stamp:%Y-%m-%d %H:%M} UTC"
        text = render(config, values, report, run_text, source, run / "spec")
    except TableError as error:
        print(f"electrical.py: {error}", file=sys.stderr)
        return 1
    output = pathlib.Path(arguments.output)
    output.write_text(text)
    print(f"electrical.py: wrote {output}, {len(config['rows'])} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
