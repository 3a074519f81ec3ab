"""Code tables and column scans of the real-number model at each corner, written to doc/."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from errcap import model, tester  # noqa: E402

CORNERS = ("tt", "slow", "fast")
CONFIG = "signoff/errcap.toml"
RUNS = ROOT / "build" / "model"
SEED = 1

# a Csol pattern over the sensing rows: a ramp from 10 to 150 fF with every fifth row at 80 fF
PATTERN = [80e-15 if row % 5 == 4 else (10 + 140 * row / 29) * 1e-15 for row in range(30)]


def corner_run(corner):
    """The model bench at the corner: its parameter files, conditions and figures. A run already in
    build/model/CORNER is used as it is; otherwise the bench is run there."""
    folder = RUNS / corner
    run = folder / "spec" / "model" / corner
    if not (run / "model_params.txt").is_file():
        if folder.exists():
            shutil.rmtree(folder)
        result = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(folder)],
                                cwd=ROOT, capture_output=True, text=True)
        (RUNS / f"{corner}.log").write_text(result.stdout + result.stderr)
    log = run / "command.log"
    text = log.read_text() if log.is_file() else ""
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M))
    if "gain_code" not in figures or not (run / "model_params.txt").is_file():
        return None, f"the model bench failed at {corner} (see its log in build/model)"
    header = (run / "header.spice").read_text()
    supply = float(re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M).group(1))
    temp = float(re.search(r"^\.temp\s+(\S+)", header, re.M).group(1))
    return {"run": run, "conditions": tester.Conditions(supply, temp), "figures": figures}, None


def table(corner, run):
    conditions = run["conditions"]
    bench = model.ModelBench(run["run"] / "tables", {conditions: run["run"] / "model_params.txt"}, seed=SEED)
    entries = [(tester.SENSING_ROW, 1, gain, offset, csol, True)
               for gain in model.CODES for offset in model.CODES for csol in (10e-15, 150e-15)]
    _, reads = bench.batch(f"table_{corner}", conditions, entries)
    sensitivity, start = {}, {}
    for index, (_, _, gain, offset, _, _) in enumerate(entries[::2]):
        low, high = reads[2 * index][0], reads[2 * index + 1][0]
        sensitivity[gain, offset] = model.end_point_slope(low, high) * 1e-12
        start[gain, offset] = low.start
    return sensitivity, start


def grid(values, form):
    lines = [".. list-table::", "   :header-rows: 1", "   :stub-columns: 1", "",
             "   * - gain \\\\ offset"] + [f"     - {offset}" for offset in model.CODES]
    for gain in model.CODES:
        lines.append(f"   * - {gain}")
        lines += [f"     - {form.format(values[gain, offset])}" for offset in model.CODES]
    return lines


def scan(corner, run):
    conditions = run["conditions"]
    gain, offset = int(run["figures"]["gain_code"]), int(run["figures"]["offset_code"])
    bench = model.ModelBench(run["run"] / "scan", {conditions: run["run"] / "model_params.txt"}, seed=SEED)
    entries = [(row, 1, gain, offset, PATTERN[row] if row < 30 else 80e-15, True) for row in range(model.ROWS)]
    _, reads = bench.batch(f"scan_{corner}", conditions, entries)
    return gain, offset, [read[0] for read in reads]


def write(path, title, generator_note, sections):
    lines = [title, "=" * len(title), "", generator_note, ""]
    for section in sections:
        lines += section + [""]
    (ROOT / path).write_text("\n".join(lines))


def main(mode):
    RUNS.mkdir(parents=True, exist_ok=True)
    sections = []
    for corner in CORNERS:
        run, failure = corner_run(corner)
        heading = [f"{corner}", "-" * len(corner), ""]
        if run is None:
            sections.append(heading + [f"No table: {failure}."])
            continue
        supply, temp = run["conditions"].supply, run["conditions"].temp
        where = (f"Parameters fitted at {corner} ({supply:g} V, {temp:g} C); the model bench trimmed to gain code "
                 f"{run['figures']['gain_code']} and offset code {run['figures']['offset_code']}.")
        if mode == "tables":
            sensitivity, start = table(corner, run)
            sections.append(heading + [where, "", "End-point sensitivity over 10 and 150 fF (mV/fF), row 0:", ""]
                            + grid(sensitivity, "{:.3f}")
                            + ["", "Signal hold just before the excitation edge at Csol 10 fF (V), row 0:", ""]
                            + grid(start, "{:.3f}"))
        else:
            gain, offset, reads = scan(corner, run)
            lines = [".. list-table::", "   :header-rows: 1", "", "   * - row", "     - Csol (fF)",
                     "     - reading (mV)", "     - start (V)"]
            for row, read in enumerate(reads):
                source = f"{PATTERN[row] * 1e15:.1f}" if row < 30 else ("reference 7 U" if row == 30 else "reference 35 U")
                lines += [f"   * - {row}", f"     - {source}", f"     - {read.reading * 1e3:.2f}",
                          f"     - {read.start:.4f}"]
            sections.append(heading + [where, ""] + lines)
    if mode == "tables":
        write("doc/model_tables.rst", "Model code tables",
              "Generated by ``make model-tables`` (scripts/model_runs.py) from the real-number model with each "
              "corner's parameters, as the model bench fits them. Every entry is one read of row 0 after a read "
              "of row 31, with the model's noise from a fixed seed.", sections)
    else:
        write("doc/model_scan.rst", "Model column scan",
              "Generated by ``make model-scan`` (scripts/model_runs.py): one scan of the 32 rows in order at each "
              "corner's trimmed codes, with Csol rising from 10 to 150 fF over the sensing rows and every fifth "
              "row at 80 fF, and the model's noise from a fixed seed.", sections)
    if any("No table" in " ".join(section) for section in sections):
        sys.exit(1)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("tables", "scan"):
        raise SystemExit("usage: python3 scripts/model_runs.py {tables|scan}")
    try:
        main(sys.argv[1])
    except (tester.SimulationError, model.FitError, OSError) as error:
        print(f"model runs: {error}", file=sys.stderr)
        sys.exit(1)
