"""Runs a measurement script and reads the `name = number` lines it prints (for the tests)."""

import subprocess


def run_printing(command, timeout=60, environment=None):
    """(exit status, {name: number} from stdout, stderr) of one run of command."""
    done = subprocess.run(command, capture_output=True, text=True, timeout=timeout, env=environment)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, number = line.partition(" = ")
        figures[name.strip()] = float(number)
    return done.returncode, figures, done.stderr
