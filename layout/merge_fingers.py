# ==============================================================================
# merge_fingers.py      Extracted core with its parallel fingers merged
# ==============================================================================

import re
import sys
from pathlib import Path

SCALE  = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MOS    = re.compile(r"sg13_lv_[np]mos")
HEADER = "* vtv_core as extracted by Magic, its parallel fingers merged into one device each"


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-z]?)", text)
    if not match or match.group(2) not in SCALE:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """Netlist lines with every group of MOS fingers that share gate, bulk, model,
    length, finger width, other options and the same pair of diffusion nets
    merged. Junction areas and perimeters add up, each on the side it belongs to."""
    groups, head, tail = {}, [], []
    for line in lines:
        words = line.split()
        if words[:1] and words[0][0] in "Xx" and len(words) > 5 and MOS.fullmatch(words[5]):
            drain, gate, source, bulk, model = words[1:6]
            options = dict(word.split("=", 1) for word in words[6:])
            if any(name not in options for name in ("w", "l", "as", "ad", "ps", "pd")):
                raise ValueError(f"a finger without its sizes: {line!r}")
            if "ng" in options and value(options["ng"]) != 1:
                raise ValueError(f"a multi-finger device in the extraction: {line!r}")
            ends = tuple(sorted((drain, source)))
            others = tuple(sorted((name, text) for name, text in options.items()
                                  if name not in ("w", "l", "as", "ad", "ps", "pd", "ng")))
            key = (model, gate, ends, bulk, options["l"], options["w"], others)
            group = groups.setdefault(key, {"count": 0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0})
            straight = (drain, source) == ends
            group["count"] += 1
            group["ad"] += value(options["ad"] if straight else options["as"])
            group["pd"] += value(options["pd"] if straight else options["ps"])
            group["as"] += value(options["as"] if straight else options["ad"])
            group["ps"] += value(options["ps"] if straight else options["pd"])
        elif line.startswith(".ends"):
            tail.append(line)
        else:
            (tail if tail else head).append(line)
    if not groups:
        raise ValueError("the extraction holds no MOS device")
    starts = [index for index, line in enumerate(head) if line.lower().startswith(".subckt")]
    if len(starts) != 1 or len(tail) != 1:
        raise ValueError(f"expected one subcircuit, found {len(starts)} starts and {len(tail)} ends")

    devices = []
    for number, ((model, gate, (drain, source), bulk, length, width, others), group) in enumerate(groups.items()):
        extra = "".join(f" {name}={text}" for name, text in others)
        devices.append(f"Xmerged{number} {drain} {gate} {source} {bulk} {model} "
                       f"w={value(width) * group['count'] * 1e6:.6g}u l={length} ng={group['count']} "
                       f"as={group['as'] * 1e12:.6g}p ad={group['ad'] * 1e12:.6g}p "
                       f"ps={group['ps'] * 1e6:.6g}u pd={group['pd'] * 1e6:.6g}u{extra}")
    start = starts[0]
    return [HEADER] + head[:start + 1] + devices + head[start + 1:] + tail


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = (Path(argument) for argument in arguments)
    try:
        merged = merge(source.read_text().splitlines())
    except (OSError, ValueError) as problem:
        print(f"merge_fingers: {problem}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(merged) + "\n")
    count = sum(1 for line in merged if line.startswith("Xmerged"))
    print(f"merge_fingers: {count} devices in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
