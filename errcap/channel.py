import os
import re
import subprocess
import sys
from pathlib import Path

from errcap import channel_post

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "channel.sp"
RUNS = {"150": "150f", "10": "10f"}
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"

# A co-simulation that fails to start leaves every phase low and ngspice carries on with a warning,
# so that warning fails the run like an error.
PROBLEM = re.compile(r"^\s*(error|.*\bfailed\b|.*mismatched XSPICE/co-simulator)", re.I)


class ChannelError(Exception):
    pass


def deck(header, netlist, csol):
    title, _, body = DECK.read_text().replace("$ROOT", str(ROOT)).partition("\n")
    if body.count("\n.control") != 1:
        raise ChannelError(f"{DECK.name} has no single .control section")
    body = body.replace("\n.control", f"\n.param csol_row1={csol}\n\n.control")
    return "\n".join([title, header.rstrip("\n"), f".include {netlist}", body])


def simulate(folder, header, netlist):
    (folder / ".spiceinit").write_text(SPICEINIT)

    # The Icarus shim cannot start a second simulation in one ngspice process, so each Csol is a
    # process of its own.
    for name, csol in RUNS.items():
        path = folder / f"channel_{name}.sp"
        path.write_text(deck(header, netlist, csol))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / f"channel_{name}.log").write_text(log)
        problems = [line.strip() for line in log.splitlines() if PROBLEM.match(line)]
        if result.returncode != 0 or problems:
            raise ChannelError(f"{path.name}: ngspice exit {result.returncode}; {'; '.join(problems[:3])}")
        (folder / "channel.txt").replace(folder / f"channel_{name}.txt")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if not re.search(r"^\.param\s+vdd\s*=", header, re.M):
        raise ChannelError("header sets no vdd")
    simulate(folder, header, os.environ["SIGNOFF_NETLIST"])
    channel_post.main(folder)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"channel: {error}", file=sys.stderr)
        sys.exit(1)
