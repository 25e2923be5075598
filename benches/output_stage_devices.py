#!/usr/bin/env python3
"""Rewrite the device list (set dl = (...)) of the output_stage benches from the cell netlist.

The list in benches/output_stage.sp and benches/output_stage18.sp is generated:
    python3 benches/output_stage_devices.py cells/output_stage.sp benches/output_stage.sp benches/output_stage18.sp

Group: 1 mp1x, 2 mp2, 3 mn1x, 4 mn2, 5 clamps (mc*), 6 bias and sense, 7 capacitors."""
import re, sys
cell, benches = sys.argv[1], sys.argv[2:]
ports = "PAD PG1 PG2 PG3 PG4 PG5 NG1 NG2 NG3 NG4 NG5 PDAT NDAT VMID VDDIO VDD VSS".split()
pmap = {p: f"v({p.lower()})" for p in ports}
pmap.update(VMID="v(vmidi)", VSS="zero")
def node(n):
    return pmap.get(n, f"v(xdut.{n.lower()})")
items = []
for line in open(cell):
    t = line.split(';')[0].split()
    if not t or not t[0].upper().startswith('X'):
        continue
    name = t[0][1:].lower()
    if 'res_high' in line:
        nodes = [t[1], t[2], t[3], t[3]]; g = 6
    elif 'cap_mim' in line:
        a, b = t[1], t[2]
        nodes = [a, b, a, a]; g = 6
    else:
        nodes = t[1:5]
        g = 1 if re.match(r'mp1\d$', name) else 2 if name == 'mp2' else 3 if re.match(r'mn1\d$', name) else 4 if name == 'mn2' else 5 if name.startswith('mc') and len(name) == 3 else 6
    items.append(f"{g} {name} " + " ".join(node(n) for n in nodes))
lines = ["set dl = ("]
for i in range(0, len(items), 3):
    lines.append("+ " + "  ".join(items[i:i+3]) + (" )" if i + 3 >= len(items) else ""))
block = "\n".join(lines) + "\n"
for b in benches:
    s = open(b).read()
    s2 = re.sub(r"set dl = \(.*?\)\s*\n(?=set pk1)", block, s, flags=re.S)
    assert s2 != s or block in s, b
    open(b, 'w').write(s2)
print(len(items), "devices")
