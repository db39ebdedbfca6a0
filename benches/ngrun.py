"""A batch ngspice run in a command bench's folder, shared by benches/model.py and
benches/macro_tz.py: a bench deck's relative includes made absolute, the project's .spiceinit beside
the deck, and a run whose failure (a non-zero exit or an error line in its log) is an error.
"""

import os
import pathlib
import re
import subprocess

SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")


class RunError(Exception):
    pass


def include_of(line):
    """The path of an .include line, or None."""
    match = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
    return match.group(1) if match else None


def resolve(line, bench_dir):
    """An .include of a relative path made absolute from the bench's folder; any other line as is."""
    path = include_of(line)
    if path and not os.path.isabs(path):
        return f".include {(pathlib.Path(bench_dir) / path).resolve()}"
    return line


def run(folder, deck_name, log_name):
    """ngspice -b on folder/deck_name with folder's .spiceinit, its output in folder/log_name;
    returns the log's text."""
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / log_name, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / log_name).read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        raise RunError(f"ngspice failed on {deck_name} (exit {result.returncode}); "
                       f"see {folder / log_name}")
    return text
