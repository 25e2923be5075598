#!/usr/bin/env python3
"""Rewrite the device list of the output-stage benches from the cell netlists.

    python3 benches/output_stage_devices.py benches/stage_body.sp --with benches/stage33.sp

Between the lines '* device list' and '* end of device list' a bench holds
'set devicesK = ( ... )' groups of 30 devices. Each device of each stage
instance named in the bench's 'set stages = ( ... )' line (full paths, such
as xc0.xout) gives a group number, its name and four terminal voltages
(two-terminal parts repeat a node). The group is the instance's place in that
line, plus the number of instances for devices of a cell inside the stage.
The loop line 'foreach token ...' is rewritten to take every group. --with
names files that define the bench's other subcircuits. Run it again whenever
a cell of the stage changes.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pislew import netlist  # noqa: E402

CHUNK = 30
CELLS = [ROOT / "cells" / f"{name}.sp" for name in ("output_stage", "predriver_p", "predriver_n")]


def devices(texts, path):
    """Devices below the instance path, e.g. 'xc0.xout', flattened from its top-level instance."""
    found = [device for device in netlist.devices_of(texts, path.split(".")[0])
             if device[0] == path or device[0].startswith(path + ".")]
    if not found:
        raise SystemExit(f"no devices below {path}")
    return found


def vector(node):
    return "zero" if node == "0" else f"v({node})"


def device_lines(texts, instances):
    """'set devicesK = ( ... )' lines of at most CHUNK devices; ngspice drops a longer list."""
    items = []
    for place, instance in enumerate(instances, start=1):
        for name, _, terms in devices(texts, instance):
            # devices of a cell inside the stage form their own group
            group = place + (len(instances) if name.count(".") > instance.count(".") + 1 else 0)
            nodes = [vector(node) for node in terms.values()]
            nodes += [nodes[0]] * (4 - len(nodes))
            items.append(f"{group} {name} " + " ".join(nodes))
    lines = []
    for start in range(0, len(items), CHUNK):
        lines.append(f"set devices{start // CHUNK + 1} = (")
        lines += [f"+ {item}" for item in items[start:start + CHUNK]]
        lines[-1] += " )"
    count = (len(items) + CHUNK - 1) // CHUNK
    return lines, len(items), " ".join(f"$devices{k}" for k in range(1, count + 1))


def rewrite(path, extra=()):
    text = Path(path).read_text()
    found = re.search(r"^set stages = \(([^)]*)\)", text, re.M)
    if not found:
        raise SystemExit(f"{path}: no 'set stages = ( ... )' line")
    texts = [text] + [Path(name).read_text() for name in extra] + [cell.read_text() for cell in CELLS]
    lines, count, references = device_lines(texts, found.group(1).split())
    block = "* device list\n" + "\n".join(lines) + "\n* end of device list\n"
    new, done = re.subn(r"^\* device list\n.*?^\* end of device list\n", lambda _: block, text, flags=re.M | re.S)
    if done != 1:
        raise SystemExit(f"{path}: no device list block")
    new, done = re.subn(r"^foreach token .*$", lambda _: f"foreach token {references}", new, flags=re.M)
    if done != 1:
        raise SystemExit(f"{path}: no 'foreach token' line")
    Path(path).write_text(new)
    print(f"{path}: {count} devices")


if __name__ == "__main__":
    args = sys.argv[1:]
    if not args or args[0].startswith("-"):
        raise SystemExit(__doc__)
    extra = args[args.index("--with") + 1:] if "--with" in args else []
    rewrite(args[0], extra)
