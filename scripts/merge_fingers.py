#!/usr/bin/env python3
"""Merge parallel fingers in an extracted netlist"""

import argparse
import re
import sys
from collections import OrderedDict

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_")
SUMMED = ("w", "ad", "as", "pd", "ps")


def read_lines_from_text(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_lines(path):
    with open(path) as handle:
        return read_lines_from_text(handle.read())


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"can't read the value {text!r}")
    number = float(match.group(1))
    return number * scale[match.group(2)] if match.group(2) else number


def parse_mos(line):
    """Return (name, nets, model, params) for a MOS instance line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or not MOS_MODEL.match(fields[5]):
        return None
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError(f"unparsed field {field!r} in: {line}")
        key, value = field.split("=", 1)
        params[key.lower()] = parse_value(value)
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"no {key} in: {line}")
    for key in ("m", "mult"):
        if params.get(key, 1) != 1:
            raise ValueError(f"a multiplier can't be merged: {line}")
    return fields[0], fields[1:5], fields[5], params


def merge(lines):
    """Merge fingers with the same model, nets, l and w. Return (lines, report)."""
    groups = OrderedDict()
    first_index = {}
    kept = []
    dropped = 0
    fingers = 0

    for index, line in enumerate(lines):
        parsed = parse_mos(line)
        if parsed is None:
            kept.append((index, line))
            continue
        fingers += 1
        name, (drain, gate, source, bulk), model, params = parsed

        # Drop dummies with every terminal on one net, since they carry nothing
        if drain == gate == source == bulk:
            dropped += 1
            continue

        # Orient drain and source the same way for every finger of a group
        low, high = sorted((drain, source))
        flipped = drain != low
        key = (model, gate, bulk, low, high, round(params["l"], 6), round(params["w"], 6))
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sums": dict.fromkeys(SUMMED, 0.0), "other": {}}
            first_index[key] = index
        group = groups[key]
        group["count"] += int(params.get("nf", 1))
        group["sums"]["w"] += params["w"]
        diffusion = {"ad": params.get("ad", 0.0), "as": params.get("as", 0.0),
                     "pd": params.get("pd", 0.0), "ps": params.get("ps", 0.0)}
        if flipped:
            diffusion = {"ad": diffusion["as"], "as": diffusion["ad"],
                         "pd": diffusion["ps"], "ps": diffusion["pd"]}
        for key_name, value in diffusion.items():
            group["sums"][key_name] += value
        for key_name, value in params.items():
            if key_name not in SUMMED and key_name not in ("l", "nf"):
                group["other"][key_name] = value

    for key, group in groups.items():
        model, gate, bulk, drain, source, length, _ = key
        sums = group["sums"]
        fields = [group["name"], drain, gate, source, bulk, model,
                  f"w={sums['w']:.6g}", f"l={length:.6g}", f"nf={group['count']}",
                  f"ad={sums['ad']:.6g}", f"as={sums['as']:.6g}",
                  f"pd={sums['pd']:.6g}", f"ps={sums['ps']:.6g}"]
        fields += [f"{name}={value:.6g}" for name, value in group["other"].items()]
        kept.append((first_index[key], " ".join(fields)))

    kept.sort(key=lambda item: item[0])
    report = {"fingers": fingers, "devices": len(groups), "dropped": dropped}
    return [line for _, line in kept], report


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist, one device a finger")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    try:
        lines, report = merge(read_lines(args.netlist))
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if report["fingers"] == 0:
        print(f"merge_fingers: no transistor in {args.netlist}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(f"* {args.netlist} with parallel fingers merged by scripts/merge_fingers.py\n")
        handle.write("\n".join(lines) + "\n")
    print(f"merge_fingers: {report['fingers']} fingers into {report['devices']} devices, "
          f"{report['dropped']} shorted dummies dropped, wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
