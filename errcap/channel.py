import os
import re
import subprocess
import sys
from pathlib import Path

from errcap import channel_post

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "channel.sp"
READS = {channel_post.HIGH_ROW: channel_post.CSOL_HIGH, channel_post.LOW_ROW: channel_post.CSOL_LOW}
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"

# A co-simulation that fails to start leaves every phase low and ngspice carries on with a warning,
# so that warning fails the run like an error.
PROBLEM = re.compile(r"^\s*(error|.*\bfailed\b|.*mismatched XSPICE/co-simulator)", re.I)


class ChannelError(Exception):
    pass


def deck(header, netlist):
    title, _, body = DECK.read_text().replace("$ROOT", str(ROOT)).partition("\n")
    if body.count("\n.control") != 1:
        raise ChannelError(f"{DECK.name} has no single .control section")
    electrodes = " ".join(f"csol_row{row}={csol * 1e15:g}f" for row, csol in READS.items())
    body = body.replace("\n.control", f"\n.param {electrodes}\n\n.control")
    return "\n".join([title, header.rstrip("\n"), f".include {netlist}", body])


def simulate(folder, header, netlist):
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / "channel.sp"
    path.write_text(deck(header, netlist))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "channel.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if PROBLEM.match(line)]
    if result.returncode != 0 or problems:
        raise ChannelError(f"{path.name}: ngspice exit {result.returncode}; {'; '.join(problems[:3])}")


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
