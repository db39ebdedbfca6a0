"""Stand-in for the startup rows: benches/startup.sp at each corner of the locked limits, run by
plain ngspice on the combined model set with the kit's noresistor well junctions in place of the
combined set's pw2dn and pd2nw (series resistance 900e-12 ohm over the area in um2).

Each corner's deck is written to OUT/CORNER/run.sp: the corner's files from libs.tech/combined,
the junction models, the cells from the netlists, then the bench. The figures are recomputed
from the bench's measured levels and must agree with those it prints:
- gain_dbohm = 20 log10((zafter - zbefore) / i_step), Z rising with the photocurrent;
- release_pct = 100 |istart| / |iref|.
Exit 1 on a failed run, a missing, garbled or disagreeing figure, or a figure past its limit.

    python3 scripts/startup_standin.py [--corner NAME ...] [--jobs 2]
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
COMBINED = "sky130A/libs.tech/combined"
PARASITICS = "sky130A/libs.tech/ngspice/parasitics"
MODELS = ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]
RESCAP = {"nom": "typical", "high": "high", "low": "low"}

# combined set's junction -> the kit's noresistor model and its scale parameters, each tied to
# the combined corner's own (cj base of the noresistor card, cjsw factor), so only rs differs
JUNCTIONS = {
    "pw2dn": ("pw2dn_noresistor", "pw2dn", "{sw_pw_dnw_cj/3.8945e-4}", "{sw_func_pw_dnw_cj}"),
    "pd2nw": ("ps2nw_noresistor", "ps2nw", "{sw_nw_pw_cj/9.155e-5}", "{sw_func_nw_pw_cj}"),
}
PREFIX = "sky130_fd_pr__model__parasitic__diode_"
FIGURES = ("gain_dbohm", "release_pct")
LEVELS = ("zbefore", "zafter", "istart", "iref")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


class StandinError(Exception):
    pass


def load_limits(path):
    """Corners and the two startup limits of a locked limits file."""
    data = tomllib.loads(pathlib.Path(path).read_text())
    corners = data.get("corner") or []
    if not corners:
        raise StandinError(f"{path}: no corners")
    specs = {spec.get("figure"): spec for spec in data.get("spec", [])}
    gain, release = specs.get("startup.gain_dbohm"), specs.get("startup.release_pct")
    if gain is None or "min" not in gain or release is None or "max" not in release:
        raise StandinError(f"{path}: no startup.gain_dbohm minimum or startup.release_pct maximum")
    return corners, float(gain["min"]), float(release["max"])


def header(corner, pdk_root):
    """The corner's model files from libs.tech/combined, as signoff's runs include them."""
    for key in ("name", "process", "vdd", "temp"):
        if key not in corner:
            raise StandinError(f"corner {corner.get('name', '?')}: no {key}")
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    if res not in RESCAP or cap not in RESCAP:
        raise StandinError(f"corner {corner['name']}: res {res}, cap {cap} not known")
    base = pathlib.Path(pdk_root) / COMBINED
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    files = [base / f"continuous/parameters_fet_{corner['process']}.spice",
             base / f"continuous/parameters_res_{res}.spice",
             base / f"continuous/parameters_cap_{cap}.spice"]
    files += [base / f"continuous/models_{name}.spice" for name in MODELS]
    files += [base / f"corners/{corner['process']}.spice",
              base / f"corners/{corner['process']}/specialized_cells.spice",
              base / f"rescap/{rescap}.spice", base / f"rescap/{rescap}__lin.spice"]
    for file in files:
        if not file.is_file():
            raise StandinError(f"corner {corner['name']}: {file} missing")
    lines = [f"* {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
             f"res {res}, cap {cap}"]
    lines += [f".param {name}={value}" for name, value in
              [("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
               ("process_mc_factor", 1), ("mismatch_factor", 1)]]
    lines += [f".include {file}" for file in files]
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def junction_models(pdk_root):
    lines = ["* the kit's noresistor junctions"]
    for model, kit, area, perimeter in JUNCTIONS.values():
        file = pathlib.Path(pdk_root) / PARASITICS / f"{PREFIX}{model}.model.spice"
        if not file.is_file():
            raise StandinError(f"{file} missing")
        lines += [f".param {PREFIX}{kit}__ajunction_mult={area}",
                  f".param {PREFIX}{kit}__pjunction_mult={perimeter}", f".include {file}"]
    return "\n".join(lines) + "\n"


def joined(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def swap_junctions(text):
    """The netlist with each combined-set pw2dn or pd2nw call made a D line on the kit's
    noresistor model; the number swapped. Any other parameter than area, perim and a unit
    mult or m fails, and so does any call of those junctions left over."""
    out, swapped = [], 0
    for line in joined(text):
        words = line.split()
        call = len(words) > 3 and words[0][0] in "xX" and words[3].lower().startswith(PREFIX)
        kind = words[3][len(PREFIX):].lower() if call else None
        if kind not in JUNCTIONS:
            if re.search(PREFIX + "(pw2dn|pd2nw)\\b", line, re.IGNORECASE) and not line.lstrip().startswith("*"):
                raise StandinError(f"junction not swapped: {line}")
            out.append(line)
            continue
        params = {}
        for word in words[4:]:
            name, equals, value = word.partition("=")
            if not equals:
                raise StandinError(f"junction line not understood: {line}")
            params[name.lower()] = value
        if not {"area", "perim"} <= params.keys() or any(
                name not in ("area", "perim", "mult", "m") for name in params) or any(
                params.get(name, "1") != "1" for name in ("mult", "m")):
            raise StandinError(f"junction line not understood: {line}")
        model = JUNCTIONS[kind][0]
        out.append(f"D{words[0][1:]} {words[1]} {words[2]} {PREFIX}{model} "
                   f"area={params['area']} pj={params['perim']}")
        swapped += 1
    return "\n".join(out) + "\n", swapped


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"(" + NUMBER + r")(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise StandinError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def step_current(deck):
    """The photocurrent step of the bench: the last level of the ipd source's pwl."""
    found = [line for line in deck.splitlines() if re.match(r"ipd\s", line, re.IGNORECASE)]
    if len(found) != 1:
        raise StandinError("the bench has no single ipd source")
    match = re.search(r"pwl\s*\(([^)]*)\)", found[0], re.IGNORECASE)
    values = match.group(1).split() if match else []
    if len(values) < 4 or len(values) % 2:
        raise StandinError(f"ipd pwl not understood: {found[0]}")
    levels = [number(value) for value in values[1::2]]
    if levels[0] != 0 or levels[-1] <= 0:
        raise StandinError(f"ipd does not step up from 0: {found[0]}")
    return levels[-1]


def bench_body(deck_path):
    """The bench without its title, its includes made absolute."""
    deck_path = pathlib.Path(deck_path)
    lines = deck_path.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"(\.include)\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            target = (deck_path.parent / match.group(2).strip("'\"")).resolve()
            if not target.is_file():
                raise StandinError(f"{deck_path}: {target} missing")
            line = f".include {target}"
        body.append(line)
    return lines[0], "\n".join(body) + "\n"


def swap_includes(body, folder):
    """The bench body with each included netlist that calls a junction replaced by a swapped copy
    in the run folder (MC's well junction sits in the top's own netlist); the number swapped."""
    lines, swapped = [], 0
    for line in body.splitlines():
        match = re.match(r"\.include (\S+)$", line)
        if match:
            target = pathlib.Path(match.group(1))
            text = target.read_text()
            if re.search(PREFIX + "(pw2dn|pd2nw)\\b", text, re.IGNORECASE):
                part, count = swap_junctions(text)
                copy = folder / f"swapped_{target.name}"
                copy.write_text(part)
                line, swapped = f".include {copy.name}", swapped + count
        lines.append(line)
    return "\n".join(lines) + "\n", swapped


def write_run(corner, folder, pdk_root, cells, deck_path):
    title, body = bench_body(deck_path)
    folder.mkdir(parents=True, exist_ok=True)
    body, swapped = swap_includes(body, folder)
    text = ""
    for cell in cells:
        part, count = swap_junctions(pathlib.Path(cell).read_text())
        text += part
        swapped += count
    (folder / "cells.spice").write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    run = folder / "run.sp"
    run.write_text(f"{title} (stand-in, noresistor junctions)\n" + header(corner, pdk_root)
                   + junction_models(pdk_root) + ".include cells.spice\n" + body)
    return run, swapped


def parse(log):
    """name = number lines of an ngspice log; a name met twice or with no number fails."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1) not in FIGURES + LEVELS:
            continue
        name, text = match.groups()
        if name in values:
            raise StandinError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise StandinError(f"{name} not a number: {text}") from None
        if not math.isfinite(value):
            raise StandinError(f"{name} not finite: {text}")
        values[name] = value
    return values


def figures(log, step):
    """gain_dbohm and release_pct from the bench's levels, checked against its own print."""
    values = parse(log)
    missing = [name for name in LEVELS + FIGURES if name not in values]
    if missing:
        raise StandinError("missing " + ", ".join(missing))
    rise = values["zafter"] - values["zbefore"]
    if rise <= 0:
        raise StandinError(f"Z does not rise with the photocurrent ({rise:.4g} V)")
    if values["iref"] == 0:
        raise StandinError("no reference current")
    result = {"gain_dbohm": 20 * math.log10(rise / step),
              "release_pct": 100 * abs(values["istart"]) / abs(values["iref"])}
    if not math.isclose(result["gain_dbohm"], values["gain_dbohm"], rel_tol=0, abs_tol=1e-3):
        raise StandinError(f"gain_dbohm printed {values['gain_dbohm']}, levels give {result['gain_dbohm']:.6g}")
    if not math.isclose(result["release_pct"], values["release_pct"], rel_tol=1e-4, abs_tol=1e-12):
        raise StandinError(f"release_pct printed {values['release_pct']}, levels give {result['release_pct']:.6g}")
    return result


def judge(result, min_gain, max_release):
    misses = []
    if result["gain_dbohm"] < min_gain:
        misses.append(f"gain_dbohm under {min_gain:g}")
    if result["release_pct"] > max_release:
        misses.append(f"release_pct over {max_release:g}")
    return misses


def run_corner(corner, args, cells, step, min_gain, max_release):
    name = corner["name"]
    start = time.monotonic()
    try:
        run, swapped = write_run(corner, pathlib.Path(args.out) / name, args.pdk_root, cells, args.deck)
        if swapped == 0:
            raise StandinError("no junction to swap in the netlists")
        done = subprocess.run(["ngspice", "-b", run.name], cwd=run.parent, capture_output=True,
                              text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
        (run.parent / "run.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise StandinError(f"ngspice exit {done.returncode}")
        result = figures(done.stdout, step)
        misses = judge(result, min_gain, max_release)
        line = (f"{name}: gain_dbohm = {result['gain_dbohm']:.3f} (at least {min_gain:g}), "
                f"release_pct = {result['release_pct']:.3g} (at most {max_release:g}), "
                f"{swapped} junctions swapped, {time.monotonic() - start:.0f} s")
        return (not misses), line + (": " + "; ".join(misses) if misses else ": met")
    except (StandinError, OSError) as error:
        return False, f"{name}: FAILED, {error} ({time.monotonic() - start:.0f} s)"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--limits", default=str(ROOT / "signoff/lynqor.limits.toml"))
    parser.add_argument("--config", default=str(ROOT / "signoff/lynqor.toml"))
    parser.add_argument("--deck", default=str(ROOT / "benches/startup.sp"))
    parser.add_argument("--out", default=str(ROOT / "build/startup_standin"))
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--corner", action="append", help="one corner (repeatable); default all")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        corners, min_gain, max_release = load_limits(args.limits)
        library = tomllib.loads(pathlib.Path(args.config).read_text()).get("library", {})
        if not library.get("cells") or "schematic" not in library:
            raise StandinError(f"{args.config}: no [library] cells and schematic")
        cells = [ROOT / library["schematic"].replace("{cell}", cell) for cell in library["cells"]]
        for cell in cells:
            if not cell.is_file():
                raise StandinError(f"{cell} missing (make netlist)")
        step = step_current(pathlib.Path(args.deck).read_text())
        if args.corner:
            known = {corner["name"] for corner in corners}
            unknown = [name for name in args.corner if name not in known]
            if unknown:
                raise StandinError("no corner " + ", ".join(unknown))
            corners = [corner for corner in corners if corner["name"] in args.corner]
    except (StandinError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"startup-standin: FAILED, {error}")
        return 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        results = list(pool.map(
            lambda corner: run_corner(corner, args, cells, step, min_gain, max_release), corners))
    for ok, line in results:
        print("startup-standin " + line)
    met = sum(ok for ok, _ in results)
    print(f"startup-standin: {'met' if met == len(results) else 'NOT MET'}, {met} of {len(results)} corners")
    return 0 if met == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
