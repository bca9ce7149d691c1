# ---------------------------------------------------------------------------
# merge.py   Parallel fingers of an extracted netlist as one device
# ---------------------------------------------------------------------------
"""Usage: merge.py SOURCE TARGET SUBCIRCUIT

Magic extracts every finger as a transistor of its own and puts the whole
area of a shared diffusion on one of them. Fingers with the same terminals,
model, width and length become one instance with m, and the areas and
perimeters on each terminal are summed and shared out evenly, so the totals
that ngspice multiplies back by m are those of the fingers.

Magic ends the names of unlabelled nets with '#'. ngspice leaves such nodes
out of the state that it writes for a later run's .ic lines, so the '#' is
dropped. The elements are sorted, so that two extractions of one layout give
one netlist."""

import re
import sys

GEOMETRY = ("ad", "as", "pd", "ps")


def parse(line):
    words = line.split()
    names = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], names[:4], names[4], params


def merge(lines):
    groups = dict()
    out = []
    for line in lines:
        if line[:1] not in ("X", "x") or "fet" not in line:
            out.append(line)
            continue
        name, (drain, gate, source, body), model, params = parse(line)
        if any(key.lower() == "m" for key in params):
            raise SystemExit(f"merge.py: {name} already carries m")
        key = (frozenset((drain, source)), gate, body, model, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "params": params,
                           "count": 0, "area": {}, "perimeter": {}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][node] = group["area"].get(node, 0.0) + float(params.get(area, 0))
            group["perimeter"][node] = group["perimeter"].get(node, 0.0) + float(params.get(perimeter, 0))

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        _, gate, body, model, _, _ = item
        drain, source, count = group["drain"], group["source"], group["count"]
        params = dict((key, value) for key, value in group["params"].items() if key not in GEOMETRY)
        if drain == source:
            shares = {"ad": group["area"][drain] / 2, "as": group["area"][drain] / 2,
                      "pd": group["perimeter"][drain] / 2, "ps": group["perimeter"][drain] / 2}
        else:
            shares = {"ad": group["area"][drain], "as": group["area"][source],
                      "pd": group["perimeter"][drain], "ps": group["perimeter"][source]}
        fields = " ".join(f"{key}={value / count:.6g}" for key, value in shares.items())
        fields += " " + " ".join(f"{key}={value}" for key, value in params.items())
        text.append(f"{group['name']} {drain} {gate} {source} {body} {model} {fields} m={count}")
    return text


def ordered(lines):
    """Elements sorted and renumbered by kind, nodes and values.

    Magic writes the same elements in a different order on each extraction, and
    ngspice's results move slightly with the order, so the netlist is made
    repeatable here."""
    element = ("X", "x", "C", "c")
    body = [line for line in lines if line[:1] in element]
    if not body:
        return lines
    first = lines.index(body[0])
    last = max(index for index, line in enumerate(lines) if line[:1] in element)
    if any(line[:1] not in element and line.strip() and not line.startswith("*")
           for line in lines[first:last + 1]):
        raise SystemExit("merge.py: the elements are not in one block")
    counts = {}
    renamed = []
    for line in sorted(body, key=lambda line: (line[0].upper(), line.split()[1:])):
        kind = line[0].upper()
        counts[kind] = counts.get(kind, -1) + 1
        renamed.append(f"{kind}{counts[kind]} " + line.split(None, 1)[1])
    return lines[:first] + renamed + lines[last + 1:]


def main():
    source, target, name = sys.argv[1:4]
    lines = open(source).read().splitlines()
    lines = [re.sub(r"^\.subckt \S+", f".subckt {name}", line) for line in lines]
    lines = [line.replace("#", "") for line in lines]
    if any(line.startswith("+") for line in lines):
        raise SystemExit("merge.py: continuation lines are not expected in Magic's netlist")
    merged = ordered(merge(lines))
    open(target, "w").write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if line[:1] in ("X", "x") and "fet" in line)
    after = sum(1 for line in merged if line[:1] in ("X", "x") and "fet" in line)
    print(f"merge.py: {before} fingers into {after} transistors")


if __name__ == "__main__":
    main()
