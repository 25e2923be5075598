"""Run the calibration logic's self-checking bench in Icarus and print its figures.

Prints 'failures = N' and 'unknown_outputs = M' from the bench's own lines, and
exits non-zero when the bench does not build, does not finish, or lacks either
line.
"""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/tb/pislew_ctrl_tb.sv", "rtl/pislew_ctrl.sv"]
FIGURES = ("failures", "unknown_outputs")


def parse(text):
    """The bench's figures from its output; each must appear exactly once."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
        if len(values) != 1:
            raise ValueError(f"the bench printed {len(values)} '{name}' lines")
        found[name] = int(values[0])
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="pislew_logic_")
    image = os.path.join(folder, "pislew_ctrl_tb.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", image] + [os.path.join(ROOT, s) for s in SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stdout + build.stderr, file=sys.stderr)
        return 1
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=300)
    print(run.stdout, end="")
    if run.returncode != 0:
        print(run.stderr, file=sys.stderr)
        return 1
    try:
        parse(run.stdout)
    except ValueError as err:
        print(f"logic_bench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
