#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# reduce_array.py  Collapses parallel extracted transistors into m=N lines
# ---------------------------------------------------------------------------
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")


class ReduceError(Exception):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ReduceError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SUFFIXES[suffix.lower()] if suffix else value


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise ReduceError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    if len(positional) != 6:
        raise ReduceError(f"a transistor needs four nets and a model: {line!r}")
    params = {}
    for token in tokens[len(positional):]:
        if "=" not in token:
            raise ReduceError(f"positional field after parameters: {line!r}")
        key, value = token.split("=", 1)
        params[key.lower()] = number(value)
    for key in ("w", "l"):
        if key not in params:
            raise ReduceError(f"transistor without {key}: {line!r}")
    count = params.pop("m", 1.0)
    mult = params.pop("mult", count)
    if count != mult or count < 1 or count != int(count):
        raise ReduceError(f"m and mult must be the same whole number: {line!r}")
    for key in JUNCTIONS:
        params.setdefault(key, 0.0)
    name, *nets, model = positional
    return name, tuple(nets), model, int(count), params


def reduce_netlist(text):
    header, wiring = [], []
    groups = {}
    subckt = ends = None
    dropped = 0

    for line in logical_lines(text):
        if not line or line.startswith("*"):
            if subckt is None:
                header.append(line)
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            if subckt is not None:
                raise ReduceError("more than one .subckt")
            subckt = line
        elif word == ".ends":
            ends = line
        elif subckt is None or ends is not None:
            raise ReduceError(f"line outside the subcircuit: {line!r}")
        elif word[0] in "xm":
            name, nets, model, count, params = parse_device(line)

            # A dummy with all four terminals on one net carries nothing, so
            # it is dropped here as LVS drops it.
            if len(set(nets)) == 1:
                dropped += count
                continue
            key = (model.lower(), nets, round(params["w"], 12), round(params["l"], 12))
            group = groups.setdefault(key, {"name": name, "model": model, "nets": nets,
                                            "count": 0, "params": {}})
            group["count"] += count
            for field, value in params.items():
                group["params"][field] = group["params"].get(field, 0.0) + value * count
        elif word[0] in "cr":
            if len(line.split()) < 4:
                raise ReduceError(f"wiring element without a value: {line!r}")
            wiring.append(line)
        else:
            raise ReduceError(f"unexpected line: {line!r}")

    if subckt is None or ends is None:
        raise ReduceError("no complete .subckt in the netlist")
    if not groups:
        raise ReduceError("no transistor in the netlist")

    out = header + ["* parallel transistors collapsed into m=N mult=N lines",
                    f"* {dropped} shorted dummies dropped", subckt]
    for group in groups.values():
        count = group["count"]
        params = {field: total / count for field, total in group["params"].items()}
        fields = [f"{field}={params[field]:.6g}" for field in ("w", "l") + JUNCTIONS]
        fields += [f"{field}={value:.6g}" for field, value in params.items()
                   if field not in ("w", "l") + JUNCTIONS]
        out.append(" ".join([group["name"], *group["nets"], group["model"], *fields,
                             f"m={count}", f"mult={count}"]))
    out += wiring + [ends]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: reduce_array.py EXTRACTED REDUCED", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        reduced = reduce_netlist(text)
    except (OSError, ReduceError) as error:
        print(f"reduce_array: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(reduced)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
