#!/usr/bin/env python3
"""Merge parallel devices of an extracted netlist"""

import argparse
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("nfet", "pfet")
AREA_KEYS = ("ad", "pd", "as", "ps")


def parse_device(tokens):
    """Split an instance line into its nets, model and parameters."""
    parameters = OrderedDict()
    rest = []
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            parameters[key.lower()] = value
        else:
            rest.append(token)
    return rest[:-1], rest[-1], parameters


SUFFIXES = (("meg", 1e6), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))


def number(value):
    """Read a SPICE number with its scale suffix."""
    text = str(value).lower()
    for suffix, scale in SUFFIXES:
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * scale
    return float(text)


def merge(lines):
    """Return the netlist with devices of equal model, nets and size merged into one with m and mult."""
    out = []
    groups = OrderedDict()
    counts = {"devices": 0, "merged": 0}
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0][0] not in "Xx":
            out.append(line)
            continue
        nets, model, parameters = parse_device(tokens)
        if any(key in parameters for key in ("m", "mult", "nf")):
            out.append(line)
            continue
        counts["devices"] += 1
        size = (parameters.get("w"), parameters.get("l"))
        if any(kind in model for kind in MOS_MODELS) and len(nets) == 4:
            drain, gate, source, body = nets
            ends = tuple(sorted((drain, source)))
            key = ("mos", model, ends, gate, body, size)
            drain_side = [number(parameters.get("ad", 0)), number(parameters.get("pd", 0))]
            source_side = [number(parameters.get("as", 0)), number(parameters.get("ps", 0))]
            areas = [drain_side, source_side] if drain == ends[0] else [source_side, drain_side]
        elif "res_" in model and len(nets) == 3:
            key = ("res", model, tuple(sorted(nets[:2])), nets[2], size)
            areas = None
        else:
            out.append(line)
            continue
        if key not in groups:
            groups[key] = {"name": tokens[0], "count": 0, "areas": [[0.0, 0.0], [0.0, 0.0]],
                           "sizes": {k: v for k, v in parameters.items() if k in ("w", "l")},
                           "place": len(out)}
            out.append(None)
        group = groups[key]
        group["count"] += 1
        if areas:
            for total, (area, perimeter) in zip(group["areas"], areas):
                total[0] += area
                total[1] += perimeter

    # Write one instance for each group where its first member stood
    for key, group in groups.items():
        count = group["count"]
        counts["merged"] += 1
        sizes = " ".join(f"{k}={v}" for k, v in group["sizes"].items())
        if key[0] == "mos":
            _, model, (drain, source), gate, body, _ = key
            ad, pd = (value / count for value in group["areas"][0])
            as_, ps = (value / count for value in group["areas"][1])
            text = (f"{group['name']} {drain} {gate} {source} {body} {model} {sizes} "
                    f"ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g}")
        else:
            _, model, ends, body, _ = key
            text = f"{group['name']} {ends[0]} {ends[1]} {body} {model} {sizes}"
        if count > 1:
            text += f" m={count} mult={count}"
        out[group["place"]] = text
    return out, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)

    text = arguments.source.read_text()
    if any(line.startswith("+") for line in text.splitlines()):
        print(f"merge: {arguments.source} has continuation lines, which this script does not read", file=sys.stderr)
        return 1
    lines, counts = merge(text.splitlines())
    header = f"* {arguments.source.name} with parallel devices merged by layout/merge_parallel.py (generated)"
    arguments.target.write_text("\n".join([header] + lines) + "\n")
    print(f"merge: {counts['devices']} devices into {counts['merged']}, written to {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
