import os
import re
import subprocess
import sys
from pathlib import Path

from errcap import channel_post

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "channel.sp"
READS = {channel_post.HIGH_ROW: channel_post.CSOL_HIGH, channel_post.LOW_ROW: channel_post.CSOL_LOW}
CLOCK = "channel_clock.txt"
CLOCK_PERIOD = channel_post.CLOCK_PERIOD
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"

# A co-simulation that fails to start leaves every phase low, and a clock source without its file
# holds the clock low, while ngspice carries on with a warning in both cases, so those warnings fail
# the run like an error.
PROBLEM = re.compile(r"^\s*(error|.*\bfailed\b|.*mismatched XSPICE/co-simulator|.*\bcannot open\b)", re.I)

# The Icarus shim reports a time reversal when ngspice rejects a step after the co-simulation has
# run to its end. Icarus then waits for ngspice and the outputs keep their times (channel_post checks
# every edge), so a reversal shorter than half a clock period, which no clock edge can fall into, is
# not a failure.
REVERSAL = re.compile(r"^Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!\s*$")


class ChannelError(Exception):
    pass


def harmless(line):
    reversal = REVERSAL.match(line.strip())
    return bool(reversal) and 0 <= float(reversal.group(1)) - float(reversal.group(2)) < CLOCK_PERIOD / 2


def deck(header, netlist):
    title, _, body = DECK.read_text().replace("$ROOT", str(ROOT)).partition("\n")
    if body.count("\n.control") != 1:
        raise ChannelError(f"{DECK.name} has no single .control section")
    electrodes = " ".join(f"csol_row{row}={csol * 1e15:g}f" for row, csol in READS.items())
    body = body.replace("\n.control", f"\n.param {electrodes}\n\n.control")
    return "\n".join([title, header.rstrip("\n"), f".include {netlist}", body])


def run_stop(text):
    stop = re.search(r"^tran\s+\S+\s+(\d+(?:\.\d*)?)n\s", text, re.M | re.I)
    if not stop:
        raise ChannelError(f"{DECK.name} has no transient that ends in ns")
    return float(stop.group(1)) * 1e-9


# the first rising edge takes the reset, and the edges go on past the end of the run
def clock_edges(stop):
    lines = ["0 0s"]
    for cycle in range(int(stop / CLOCK_PERIOD) + 1):
        rise = (cycle + 1) * CLOCK_PERIOD
        lines += [f"{rise:.6e} 1s", f"{rise + CLOCK_PERIOD / 2:.6e} 0s"]
    return "\n".join(lines) + "\n"


def simulate(folder, header, netlist):
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / "channel.sp"
    text = deck(header, netlist)
    path.write_text(text)
    (folder / CLOCK).write_text(clock_edges(run_stop(text)))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "channel.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if PROBLEM.match(line) and not harmless(line)]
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
