#!/usr/bin/env python3
"""Write the results tables of README.md and of the datasheet from the last signoff run of signoff/errcap.toml.

The measured ranges come from the run's values.csv and each row's verdict from its report.json, as
signoff judged it; this script judges nothing itself."""
import csv
import json
import re
import sys
import textwrap
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from errcap.tester import NOMINAL_GAIN, NOMINAL_OFFSET  # noqa: E402
RUN = ROOT / "build" / "signoff" / "errcap"
VALUES = RUN / "spec" / "values.csv"
REPORT = RUN / "report.json"
START = "<!-- results: written by scripts/results_table.py -->"
END = "<!-- end of results -->"
RST_START = ".. results: written by scripts/results_table.py"

# benches that run once at no corner; signoff files their figures under tt
NO_CORNERS = ("seq", "flow")
RST_END = ".. end of results"


def limits():
    rows = {}
    for name in ("errcap.limits.toml", "errcap.toml"):
        for spec in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            rows[spec["name"]] = spec
    return rows


def bound(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


# what each bench simulates: the channel-level benches instantiate the drawn pixel core, extracted
NETLISTS = {
    "channel": "extracted core", "trim": "extracted core", "mismatch": "extracted core",
    "offset": "extracted core", "noise": "extracted core", "buffer": "schematic",
    "integrator": "row 0 schematic, idle rows extracted",
    "model": "model fitted to block runs of the extracted core, against the extracted core",
    "seq": "RTL in Icarus with the model", "flow": "routed sequencer, sky130hd cells",
}


# conditions that a row's bench sets and its figures do not show, given as footnotes
WIDTH = 105
FOOTNOTES = {
    "codes": (f"At the nominal codes (gain {NOMINAL_GAIN}, offset {NOMINAL_OFFSET}). The lower gain codes that "
              "the trim sets at the slow corner settle more slowly."),
    "read": "The buffer bench's read starts as its precharge ends, 2.5 ns before the sequencer's read.",
    "levels": "At column levels of in + 0.2 V and in + 0.65 V. The margin is lower between them.",
}
ROW_FOOTNOTES = {"settling": "codes", "settling_stretch": "codes", "buffer_settling": "read",
                 "integrator_phase_margin": "levels"}


def footnotes(specs, template, indent):
    """The footnotes that the table's rows refer to, in their order, each once."""
    labels = [ROW_FOOTNOTES[name] for name in specs if name in ROW_FOOTNOTES]
    lines = []
    for label in dict.fromkeys(labels):
        lines += textwrap.wrap(FOOTNOTES[label], WIDTH, initial_indent=template.format(label=label),
                               subsequent_indent=indent)
    return lines


def verdicts():
    """Each row's verdict as signoff gave it: its item's status, or for a stretch row its note."""
    spec = json.loads(REPORT.read_text())["checks"]["spec"]
    found = {}
    for item in spec["items"]:
        if item["status"] == "pass":
            found[item["name"]] = "met"
        else:
            found[item["name"]] = "open (pending)" if item.get("pending") else "failed"
    for note in spec.get("notes", []):
        stretch = re.match(r"stretch row (\w+), (\w+)", note)
        if stretch:
            found[stretch.group(1)] = f"stretch goal, {stretch.group(2)}"
    return found


def main():
    for needed in (VALUES, REPORT):
        if not needed.is_file():
            raise SystemExit(f"no {needed.relative_to(ROOT)}: run signoff on signoff/errcap.toml first")
    values = defaultdict(list)
    with VALUES.open() as handle:
        for row in csv.DictReader(handle):
            values[row["row"]].append(row)
    judged = verdicts()
    specs = limits()

    lines = [START, "",
             "Figures from `signoff run signoff/errcap.toml`, as run by `.ci/run`. The pixel cores are the drawn",
             "core, extracted with its wiring capacitance; the other blocks are schematics with estimated wire",
             "loads. The netlist column says which. Each value is the range over the corners and samples that",
             "the row names; the verdict is signoff's. An open row stands in signoff/pending with its reason.",
             "The noise figure is an estimate: .noise of the tracking path and of the buffer read, plus the",
             "sampled kT/C of both holds and of the buffer input's precharge.", "",
             "| row | figure | limit | measured | unit | where | netlist | signoff verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for name, spec in specs.items():
        found = values.get(name, [])
        if found:
            numbers = [float(row["value"]) for row in found]
            low, high = min(numbers), max(numbers)
            measured = f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
            places = sorted({row["where"] for row in found})
            samples = [place for place in places if " sample " in place]
            if len(samples) > 1:
                corners = sorted({place.split(" sample ")[0] for place in samples})
                places = [place for place in places if place not in samples]
                places.append(f"{', '.join(corners)}, {len(samples)} mismatch samples")
            where = ", ".join(places)
        else:
            measured, where = "not measured", ""
        verdict = judged.get(name, "not judged")
        netlist = NETLISTS.get(spec["figure"].split(".")[0], "") if found else ""
        label = f"{name}[^{ROW_FOOTNOTES[name]}]" if name in ROW_FOOTNOTES else name
        lines.append(f"| {label} | {spec['figure']} | {bound(spec)} | {measured} | {spec.get('unit', '')} | {where} "
                     f"| {netlist} | {verdict} |")
    lines += [""] + footnotes(specs, "[^{label}]: ", "    ") + ["", END]

    replace_block(ROOT / "README.md", lines, START, END)
    replace_block(ROOT / "doc" / "datasheet.rst", corner_table(specs, values, judged), RST_START, RST_END)


def replace_block(path, lines, start, end):
    text = path.read_text()
    if start not in text or end not in text:
        raise SystemExit(f"{path.name} has no results markers")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + "\n".join([start] + lines[1:-1] + [end]) + tail)


def corner_table(specs, values, judged):
    """The datasheet's table: one column a corner, and the runs at other conditions in a column of their own."""
    corners = ("tt", "slow", "fast")
    header = ("row", "limit", "unit", *corners, "other runs", "netlist", "verdict")
    rows = []
    for name, spec in specs.items():
        found = values.get(name, [])
        bench = spec["figure"].split(".")[0]
        cells = []
        if bench in NO_CORNERS and found:
            number = float(found[0]["value"])
            rows.append((name, bound(spec), spec.get("unit", ""), "", "", "", f"{number:.4g} (no corner)",
                         NETLISTS.get(bench, ""), judged.get(name, "not judged")))
            continue
        for corner in corners:
            numbers = [float(row["value"]) for row in found if row["where"] == corner]
            cells.append(f"{numbers[0]:.4g}" if len(numbers) == 1 else "")
        others = [row for row in found if row["where"] not in corners]
        if others:
            numbers = [float(row["value"]) for row in others]
            samples = sum(" sample " in row["where"] for row in others)
            span = f"{min(numbers):.4g}" if min(numbers) == max(numbers) else f"{min(numbers):.4g} to {max(numbers):.4g}"
            label = f"{samples} samples at tt" if samples else ", ".join(sorted({row["where"] for row in others}))
            cells.append(f"{span} ({label})")
        else:
            cells.append("")
        netlist = NETLISTS.get(spec["figure"].split(".")[0], "") if found else ""
        rows.append((name, bound(spec), spec.get("unit", ""), *cells, netlist, judged.get(name, "not judged")))
    lines = [START, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        label = f"{row[0]} [#{ROW_FOOTNOTES[row[0]]}]_" if row[0] in ROW_FOOTNOTES else row[0]
        lines.append(f"   * - {label}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""] + footnotes(specs, ".. [#{label}] ", "   ") + ["", END]


if __name__ == "__main__":
    sys.exit(main())
