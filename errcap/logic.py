import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = "rtl/seq.sv"
MODEL = "model/errcap_channel.sv"
MODEL_PARAMS = "model/params_tt.txt"
MODEL_SEED = 1

# testbench, its sources, the files it reads and its plusargs; the figure it prints
TESTBENCHES = [
    ("seq_tb", [SEQUENCER, "rtl/tb/seq_tb.sv", MODEL], [MODEL_PARAMS],
     [f"+params={ROOT / MODEL_PARAMS}", f"+seed={MODEL_SEED}"], "failures"),
    ("seq_reset_tb", [SEQUENCER, "rtl/tb/seq_reset_tb.sv"], [], [], "reset_unknowns"),
]


class LogicError(Exception):
    pass


def figure(output, name):
    """The count that a testbench prints once as 'name = N'."""
    lines = [line.strip() for line in output.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise LogicError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} lines start with {name}")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise LogicError(f"unreadable line '{lines[0]}'")
    return int(found.group(1))


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(command[:2])} exit {result.returncode}: {result.stderr.strip()[:300]}")
    return result.stdout


def simulate(folder, name, sources, inputs, plusargs, figure_name):
    missing = [source for source in sources + inputs if not (ROOT / source).is_file()]
    if missing:
        raise LogicError(f"{name}: missing {', '.join(missing)}")
    run(["iverilog", "-g2012", "-o", name, *(str(ROOT / source) for source in sources)], folder,
        f"{name}.compile.log")
    output = run(["vvp", "-n", name, *plusargs], folder, f"{name}.log")

    # the testbench's own lines go to the log; only the figures go to standard output
    for line in output.splitlines():
        if line.startswith(("FAIL", "unknown")):
            print(f"{name}: {line}", file=sys.stderr)
    try:
        return figure(output, figure_name)
    except LogicError as error:
        raise LogicError(f"{name}: {error}") from None


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    counts = {figure_name: simulate(folder, name, sources, inputs, plusargs, figure_name)
              for name, sources, inputs, plusargs, figure_name in TESTBENCHES}
    for figure_name, count in counts.items():
        print(f"{figure_name} = {count}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve())
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
