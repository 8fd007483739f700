import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("ad", "as", "pd", "ps")
MOS = re.compile(r"sg13_(lv|hv)_[np]mos")


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


# magic extracts every finger as a device of its own, about ten times the schematic's instances, which
# makes the macro's transients three times as slow; fingers of one model, length, finger width and nets
# become one device of ng fingers with summed junctions, and resistors and capacitors stay as they are
def merge(lines):
    header, devices, kept, rest = [], {}, [], []
    for line in lines:
        if not line.startswith("X"):
            (rest if devices or kept else header).append(line)
            continue
        words = line.split()
        if not any(MOS.fullmatch(word) for word in words[1:]):
            kept.append(line)
            continue
        if len(words) < 6 or not MOS.fullmatch(words[5]):
            raise ValueError(f"not a transistor with four terminals: {line}")
        drain, gate, source, bulk, model = words[1:6]
        parameters = dict(word.split("=", 1) for word in words[6:])
        if "ng" in parameters or "m" in parameters:
            raise ValueError(f"already a multi-finger device: {line}")
        if not all(name in parameters for name in SUMMED):
            raise ValueError(f"a junction area or perimeter is missing: {line}")
        if source < drain:
            drain, source = source, drain
            parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
            parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
        others = tuple(sorted((key, text) for key, text in parameters.items() if key not in SUMMED + ("w",)))
        key = (model, drain, gate, source, bulk, parameters["w"], others)
        merged = devices.setdefault(key, {"count": 0, **{name: 0.0 for name in SUMMED}})
        merged["count"] += 1
        for name in SUMMED:
            merged[name] += value(parameters[name])

    out = list(header)
    for index, ((model, drain, gate, source, bulk, width, others), merged) in enumerate(devices.items()):
        # magic gives every strip of a drain and source on one net (a charge dummy) to one side, so the
        # sums are split evenly, as the kit would otherwise add its own junction on the empty side
        if drain == source != gate:
            for pair in (("ad", "as"), ("pd", "ps")):
                merged[pair[0]] = merged[pair[1]] = (merged[pair[0]] + merged[pair[1]]) / 2
        # the kit computes a contiguous strip's junctions where as is zero; shorted dummies are exempt
        if len({drain, gate, source, bulk}) > 1 and not all(merged[name] > 0 for name in SUMMED):
            raise ValueError(f"{model} between {drain}, {gate} and {source} has a zero junction sum")
        count = merged["count"]
        fields = [f"w={value(width) * count:.6g}", f"ng={count}"]
        fields += [f"{name}={merged[name]:.6g}" for name in SUMMED]
        fields += [f"{key}={text}" for key, text in others]
        out.append(f"X{index} {drain} {gate} {source} {bulk} {model} " + " ".join(fields))
    return out + kept + rest


def main(source, target):
    lines = Path(source).read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines) or not any(line.startswith("X") for line in lines):
        sys.exit(f"{source}: no subcircuit with devices")
    merged = merge(lines)
    Path(target).write_text("\n".join(merged) + "\n")
    count = lambda rows: sum(row.startswith("X") for row in rows)
    print(f"{target}: {count(lines)} extracted fingers merged into {count(merged)} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED MERGED")
    main(*sys.argv[1:])
