"""Flattening of a SPICE netlist into devices and their terminal nodes.

Node names follow ngspice's flat naming: a net inside instance xdut of a
subcircuit, itself inside xos, is 'xdut.xos.net'; ports map to the parent's
net; '0' is ground. Only what the stress measurement needs is parsed: subckt
definitions, X instances and two-terminal elements.
"""

# kit primitives and the terminals that count for stress
PRIMITIVES = {
    "sky130_fd_pr__nfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__nfet_01v8_lvt": ("d", "g", "s", "b"),
    "sky130_fd_pr__pfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__pfet_01v8_lvt": ("d", "g", "s", "b"),
    "sky130_fd_pr__pfet_01v8_hvt": ("d", "g", "s", "b"),
    "sky130_fd_pr__cap_mim_m3_1": ("c0", "c1"),
    "sky130_fd_pr__cap_mim_m3_2": ("c0", "c1"),
    "sky130_fd_pr__res_high_po_0p35": ("r0", "r1", "b"),
    "sky130_fd_pr__res_high_po_0p69": ("r0", "r1", "b"),
    "sky130_fd_pr__res_high_po_1p41": ("r0", "r1", "b"),
    "sky130_fd_pr__res_high_po_2p85": ("r0", "r1", "b"),
    "sky130_fd_pr__res_high_po_5p73": ("r0", "r1", "b"),
    "sky130_fd_pr__res_xhigh_po_0p35": ("r0", "r1", "b"),
    "sky130_fd_pr__res_generic_po": ("r0", "r1"),
}


class NetlistError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        # inline comments: ' $ ' and ';' as ngspice reads them
        line = raw.split(" $ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(texts):
    """Parse netlist texts into (subckts, top_lines).

    subckts maps a lower-case name to (ports, body lines). Lines inside
    .control blocks are skipped.
    """
    subckts = {}
    top = []
    stack = []
    in_control = False
    for text in texts:
        for line in _logical_lines(text):
            low = line.lower()
            if low.startswith(".control"):
                in_control = True
                continue
            if low.startswith(".endc"):
                in_control = False
                continue
            if in_control:
                continue
            if low.startswith(".subckt"):
                fields = low.split()
                if len(fields) < 2:
                    raise NetlistError(f"bad subckt line: {line}")
                ports = [f for f in fields[2:] if "=" not in f]
                stack.append((fields[1], ports, []))
                continue
            if low.startswith(".ends"):
                if not stack:
                    raise NetlistError(".ends without .subckt")
                name, ports, body = stack.pop()
                subckts[name] = (ports, body)
                continue
            (stack[-1][2] if stack else top).append(low)
    if stack:
        raise NetlistError(f"subckt {stack[-1][0]} has no .ends")
    return subckts, top


def _instance_nodes(fields):
    """Split an X line into (nodes, cell name)."""
    # params may come as 'w=1' or as 'w = 1'
    cleaned = []
    skip = False
    for w in fields[1:]:
        if skip:
            skip = False
            continue
        if w == "=":
            if cleaned:
                cleaned.pop()
            skip = True
            continue
        if "=" in w:
            continue
        cleaned.append(w)
    words = cleaned
    if len(words) < 2:
        raise NetlistError(f"instance with no nodes: {' '.join(fields)}")
    return words[:-1], words[-1]


def flatten(subckts, instance_line):
    """Devices below one X instance line, as (name, model, {terminal: node})."""
    devices = []

    def walk(line, mapping, path):
        fields = line.replace("(", " ").replace(")", " ").split()
        name = fields[0]
        if not name.startswith("x"):
            return
        nodes, cell = _instance_nodes(fields)
        full = f"{path}.{name}" if path else name
        if cell in PRIMITIVES:
            terms = PRIMITIVES[cell]
            if len(nodes) != len(terms):
                raise NetlistError(f"{full}: {cell} wants {len(terms)} nodes, has {len(nodes)}")
            devices.append((full, cell, {t: mapping(n) for t, n in zip(terms, nodes)}))
            return
        if cell not in subckts:
            raise NetlistError(f"{full}: unknown cell {cell}")
        ports, body = subckts[cell]
        if len(ports) != len(nodes):
            raise NetlistError(f"{full}: {cell} has {len(ports)} ports, given {len(nodes)}")
        outer = {p: mapping(n) for p, n in zip(ports, nodes)}

        def inner(node, outer=outer, full=full):
            if node in outer:
                return outer[node]
            if node in ("0", "gnd"):
                return "0"
            return f"{full}.{node}"

        for sub in body:
            walk(sub, inner, full)

    def top_map(node):
        return "0" if node in ("0", "gnd") else node

    walk(instance_line.lower(), top_map, "")
    return devices


def devices_of(texts, instance):
    """Devices inside the top-level instance named `instance` (e.g. 'xdut')."""
    subckts, top = parse(texts)
    for line in top:
        if line.split()[0] == instance.lower():
            found = flatten(subckts, line)
            if not found:
                raise NetlistError(f"instance {instance} holds no devices")
            return found
    raise NetlistError(f"no top-level instance {instance}")


def terminal_nodes(devices):
    nodes = set()
    for _, _, terms in devices:
        nodes.update(terms.values())
    nodes.discard("0")
    return sorted(nodes)

