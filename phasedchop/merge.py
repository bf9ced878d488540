"""Parallel fingers of an extracted netlist, merged into one instance each.

Magic writes every finger of a drawn transistor as its own instance: the
core's 123 transistors are 58 devices.  Fingers that share gate, bulk,
model, width and length and join the same two nets (either way round) are
in parallel, so one instance with m = N carries the same currents and
charges.  The kit scales each transistor's mismatch by 1/sqrt(l w mult),
so mult = N gives the merged instance the spread of N independent fingers
in parallel.  Junction areas and perimeters are summed per side and divided
by N, because m multiplies them again.  Every other line is kept as it is.

    python3 -m phasedchop.merge IN.spice OUT.spice
"""

import sys

JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def parse_transistor(line):
    """(name, [d, g, s, b], model, {param: text}) for a kit transistor, else None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "Xx" or "fet" not in fields[5]:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"transistor {fields[0]}: cannot read {field!r}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l") + JUNCTIONS:
        if key not in params:
            raise NetlistError(f"transistor {fields[0]} has no {key}")
    if "m" in params or "mult" in params:
        raise NetlistError(f"transistor {fields[0]} is already multiplied")
    return fields[0], fields[1:5], fields[5], params


def merge(lines):
    """The netlist's lines with parallel fingers merged."""
    lines = join_continuations(lines)
    groups = {}
    order = []
    kept = []
    for line in lines:
        parsed = parse_transistor(line)
        if parsed is None:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = parsed
        key = (model, gate, bulk, frozenset((drain, source)), params["w"], params["l"])
        if key not in groups:
            groups[key] = []
            order.append((key, len(kept)))
            kept.append(None)
        groups[key].append((name, drain, source, params))

    merged = []
    for key, _ in order:
        fingers = groups[key]
        name, drain, source, params = fingers[0]
        model, gate, bulk = key[0], key[1], key[2]
        sums = dict.fromkeys(JUNCTIONS, 0.0)
        for _, d, _, p in fingers:
            same = d == drain
            sums["ad"] += float(p["ad"] if same else p["as"])
            sums["pd"] += float(p["pd"] if same else p["ps"])
            sums["as"] += float(p["as"] if same else p["ad"])
            sums["ps"] += float(p["ps"] if same else p["pd"])
        count = len(fingers)
        junctions = " ".join(f"{k}={sums[k] / count:.6g}" for k in JUNCTIONS)
        multiplier = f" m={count} mult={count}" if count > 1 else ""
        merged.append(
            f"{name} {drain} {gate} {source} {bulk} {model} {junctions} "
            f"w={params['w']} l={params['l']}{multiplier}"
        )
    slots = iter(merged)
    return [line if line is not None else next(slots) for line in kept]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source, target = argv
    with open(source) as handle:
        lines = merge(handle.readlines())
    with open(target, "w") as handle:
        handle.write(f"* {target}: written by phasedchop.merge from {source}; parallel fingers merged\n")
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
