# ---------------------------------------------------------------------------------------
# merge.py  extracted netlist with parallel fingers merged
# ---------------------------------------------------------------------------------------
# usage: .venv/bin/python layout/merge.py [--view fingers|device] EXTRACTED.spice MERGED.spice
# fingers (the sign-off's view): equal fingers as m= copies of one finger, as extracted.
# device (the schematic's view, design review E7): the same fingers as one device of ng fingers,
# whose outer-fringe capacitance the kit's model divides by ng.
import re
import sys
from pathlib import Path

MOS_MODELS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
SIDES = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_mos(line):
    """(name, [d, g, s, b], model, {param: text}) of an X line with a MOS model, else None."""
    words = line.split()
    positional = [w for w in words if "=" not in w]
    if not any(MOS_MODELS.match(word) for word in positional):
        return None
    if len(positional) != 6 or not MOS_MODELS.match(positional[5]):
        raise NetlistError(f"a MOS instance without four pins and a model: {line}")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"garbled parameter in: {line}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} on a MOS instance: {line}")
        number(params[key])
    return positional[0], positional[1:5], positional[5], params


def merge(text, view="fingers"):
    """The merged netlist as text, in the fingers or the device view."""
    if view not in VIEWS:
        raise NetlistError(f"no view {view!r}: {', '.join(VIEWS)}")
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the netlist")
    out, groups, order = [], {}, []
    for line in lines:
        device = parse_mos(line) if line[:1].lower() == "x" else None
        if device is None:
            if line.lower().startswith(".ends"):
                out.extend(VIEWS[view](groups, order))
                groups, order = {}, []
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        if drain == source:
            continue
        fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SIDES and k != "m"))
        key = (model.lower(), frozenset((drain, source)), gate, bulk, fixed)
        if key not in groups:
            groups[key] = {"name": name, "pins": (drain, gate, source, bulk), "model": model,
                           "fixed": fixed, "sums": {}, "count": 0.0}
            order.append(key)
        group = groups[key]
        copies = number(params.get("m", "1"))
        flipped = drain != group["pins"][0]
        for param in SIDES:
            if param in params:
                side = SIDES[param] if flipped else param
                group["sums"][side] = group["sums"].get(side, 0.0) + copies * number(params[param])
        group["count"] += copies
    return "\n".join(out) + "\n"


def merged_lines(groups, order):
    """Equal fingers become one instance with m = their count. Summing w and ng instead
    would lose gate capacitance, because the kit's model divides its outer fringe
    capacitance by ng (M1 at slow_hot: 149 fF against its fingers' 228 fF)."""
    lines = []
    for key in order:
        group = groups[key]
        count = group["count"]
        words = [group["name"], *group["pins"], group["model"]]
        words += [f"{side}={group['sums'][side] / count:.6g}" for side in ("ad", "pd", "as", "ps") if side in group["sums"]]
        words += [f"{k}={v}" for k, v in group["fixed"]]
        words += [f"m={int(round(count))}"]
        lines.append(" ".join(words))
    return lines


def device_lines(groups, order):
    """Equal fingers become one device of ng = their count, w and junctions summed: the view
    in which the schematic writes a multi-finger device (design review E7)."""
    lines = []
    for key in order:
        group = groups[key]
        count = int(round(group["count"]))
        fixed = dict(group["fixed"])
        if count > 1 and number(fixed.get("ng", "1")) != 1:
            raise NetlistError(f"{group['name']}: fingers of ng={fixed['ng']} can't be written as one device")
        words = [group["name"], *group["pins"], group["model"]]
        words += [f"{side}={group['sums'][side]:.6g}" for side in ("ad", "pd", "as", "ps") if side in group["sums"]]
        if count > 1:
            fixed["w"] = f"{number(fixed['w']) * count:.6g}"
            fixed["ng"] = str(count)
        words += [f"{k}={v}" for k, v in sorted(fixed.items())]
        lines.append(" ".join(words))
    return lines


VIEWS = {"fingers": merged_lines, "device": device_lines}


def main(argv):
    view = "fingers"
    if len(argv) == 5 and argv[1] == "--view":
        view, argv = argv[2], [argv[0], *argv[3:]]
    if len(argv) != 3 or view not in VIEWS:
        raise SystemExit(f"usage: {argv[0]} [--view fingers|device] EXTRACTED.spice MERGED.spice")
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        raise SystemExit(f"{source}: no such file (run `signoff extract signoff/lna_core.toml lna_core` first)")
    try:
        text = merge(source.read_text(), view)
    except NetlistError as problem:
        raise SystemExit(f"{source}: {problem}")
    target.parent.mkdir(parents=True, exist_ok=True)
    how = "as m= copies of one finger" if view == "fingers" else "as one device of ng fingers"
    target.write_text(f"* generated by layout/merge.py from {source}: equal parallel fingers {how}, shorted dummies dropped\n" + text)
    print(f"{target}: {text.count(chr(10))} lines")


if __name__ == "__main__":
    main(sys.argv)
