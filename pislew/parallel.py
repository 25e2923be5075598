"""Merge the parallel MOS fingers of an extracted netlist into one instance with m.

Magic writes every finger group of a wide device as its own instance (MP2 alone becomes a
hundred), which makes the whole circuit's runs about 2.5 times slower. Instances with the same
model, nets and sizes are the same device in parallel, so one line with m carries them exactly.
Every capacitor, resistor and other line passes through unchanged.
"""

import argparse
import sys
from collections import OrderedDict

SIZE_KEYS = ("w", "l", "ad", "as", "pd", "ps", "nf")


class NetlistError(ValueError):
    pass


def parse_mos(line):
    """(name, nets, model, params) of a MOS instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or "fet" not in words[5]:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unparsed parameter {word!r} in: {line.strip()}")
        key, value = word.split("=", 1)
        try:
            params[key.lower()] = float(value)
        except ValueError as error:
            raise NetlistError(f"unparsed value {word!r} in: {line.strip()}") from error
    if "w" not in params or "l" not in params:
        raise NetlistError(f"MOS without w and l: {line.strip()}")
    return words[0], words[1:5], words[5], params


def device_key(nets, model, params):
    drain, gate, source, bulk = nets
    sizes = tuple(params.get(key) for key in SIZE_KEYS)
    symmetric = params.get("ad") == params.get("as") and params.get("pd") == params.get("ps")
    ends = tuple(sorted((drain, source))) if symmetric else (drain, source)
    return model, gate, bulk, ends, sizes


def merge(lines):
    """The netlist's lines with parallel MOS instances merged; the count of instances removed."""
    out, groups, removed = [], OrderedDict(), 0
    for line in lines:
        parsed = parse_mos(line)
        if parsed is None:
            out.append(line)
            continue
        name, nets, model, params = parsed
        key = device_key(nets, model, params)
        if key in groups:
            groups[key][1] += params.get("m", 1.0)
            removed += 1
            continue
        groups[key] = [len(out), params.get("m", 1.0), name, nets, model, params]
        out.append(None)
    for index, count, name, nets, model, params in groups.values():
        sizes = " ".join(f"{key}={params[key]:g}" for key in params if key != "m")
        multiplier = f" m={count:g}" if count != 1 else ""
        out[index] = f"{name} {' '.join(nets)} {model} {sizes}{multiplier}\n"
    return out, removed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    with open(args.netlist) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{args.netlist}: no subcircuit")
    merged, removed = merge(lines)
    with open(args.out, "w") as handle:
        handle.write(f"* {args.out}: written by pislew/parallel.py from {args.netlist}, "
                     "parallel fingers merged\n")
        handle.writelines(merged)
    kept = sum(1 for line in merged if parse_mos(line))
    print(f"{args.out}: {kept} MOS instances, {removed} parallel ones merged")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NetlistError as error:
        print(f"parallel: {error}", file=sys.stderr)
        sys.exit(1)
