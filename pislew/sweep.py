"""One `signoff sim` run of a bench at a corner, and the figures it printed."""

import glob
import os
import subprocess
import tomllib


def figures(text):
    """Every 'name = number' line of a log, in order, by name."""
    out = {}
    for line in text.splitlines():
        name, sep, value = line.partition("=")
        name = name.strip()
        if not sep or " " in name or not name:
            continue
        try:
            number = float(value.split()[0])
        except (ValueError, IndexError):
            continue
        out.setdefault(name, []).append(number)
    return out


def corners(limits):
    with open(limits, "rb") as handle:
        return [c["name"] for c in tomllib.load(handle)["corner"]]


def run(config, bench, corner, out, at=None):
    """Run one bench at one corner; returns (figures, None) or (figures, why it failed).

    The run's own folder is named as signoff names it: the corner, then each
    set value in turn.
    """
    at = at or {}
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", out]
    folder = corner
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
        folder += f"_{name}_{value}"
    done = subprocess.run(command, capture_output=True, text=True)
    logs = sorted(glob.glob(os.path.join(out, "spec", bench, folder, "*.log")))
    values = {}
    for path in logs:
        with open(path) as handle:
            for name, numbers in figures(handle.read()).items():
                values.setdefault(name, []).extend(numbers)
    if not logs or "bit_errors" not in values:
        return values, f"no figures (signoff exit {done.returncode}); see {out}"
    return values, None
