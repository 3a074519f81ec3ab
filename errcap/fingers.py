import re
import sys
from collections import OrderedDict

TRANSISTOR = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$")
SIZES = ("ad", "pd", "as", "ps")


class FingerError(Exception):
    pass


def parameters(text, line):
    values = OrderedDict()
    for item in text.split():
        name, equals, value = item.partition("=")
        if not equals or not value:
            raise FingerError(f"cannot read parameter '{item}' in: {line}")
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise FingerError(f"parameter {name} is not a number in: {line}") from None
    for name in ("w", "l"):
        if name not in values:
            raise FingerError(f"transistor without {name}: {line}")
    if "m" in values or "mult" in values:
        raise FingerError(f"transistor already multiplied: {line}")
    return values


def merge(text):
    """Merges the fingers of each transistor, the parallel devices of one model, size and nets (drain
    and source in either order), into one instance of m fingers. Areas and perimeters are shared out so
    that their totals hold, and mult is set to m, so that the kit's mismatch falls with the whole device."""
    out, groups, order = [], {}, []
    for line in text.splitlines():
        match = TRANSISTOR.match(line)
        if not match:
            if re.match(r"^X\S*\s.*(nfet|pfet)", line):
                raise FingerError(f"cannot read transistor: {line}")
            out.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = parameters(rest, line)
        key = (model, gate, body, tuple(sorted((drain, source))), values["w"], values["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append((name, drain, source, values))

    lines = []
    for entry in out:
        if not isinstance(entry, tuple):
            lines.append(entry)
            continue
        fingers = groups[entry]
        name, drain, source, first = fingers[0]
        model, gate, body = entry[0], entry[1], entry[2]
        count = len(fingers)
        values = OrderedDict(first)

        # a finger turned the other way has its drain area on the merged device's source
        sides = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
        for _, finger_drain, _, finger in fingers:
            turned = finger_drain != drain
            for size in SIZES:
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[size] if turned else size
                sides[side] += finger.get(size, 0.0)
        for size in SIZES:
            if size in values:
                values[size] = sides[size] / count
        text = " ".join(f"{key}={value:.6g}" for key, value in values.items())
        multiplier = f" mult={count} m={count}" if count > 1 else ""
        lines.append(f"{name} {drain} {gate} {source} {body} {model} {text}{multiplier}")
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def main(source, target):
    with open(source) as handle:
        text = handle.read()
    merged = merge(text)
    with open(target, "w") as handle:
        handle.write(merged)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m errcap.fingers EXTRACTED MERGED")
    try:
        main(*sys.argv[1:])
    except (FingerError, OSError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        sys.exit(1)
