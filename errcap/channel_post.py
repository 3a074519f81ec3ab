import os
import sys
from pathlib import Path

import numpy as np

from errcap import timing
from errcap.settling import settle_time
from errcap.waveform import WaveformError, mean_over, read_wrdata, value_at

HOLD = "v(xchannel.xhsig.hold)"
SUPPLIES = {"column": "i(vcolumn_supply)", "read": "i(vread_supply)", "buffer": "i(vbuffer_supply)",
            "bias": "i(vbias_supply)"}
COLUMNS = [HOLD, "v(out)", "i(vvdd)", *SUPPLIES.values()]

# The sequencer's first read, of row 0, starts on the second clock edge, one period after the edge
# that takes the reset. A scan reads row N as read N, so the two measured rows are reads 1 and 2.
FIRST_READ = 10e-9
CSOL_HIGH = 150e-15
CSOL_LOW = 10e-15
HIGH_ROW = 1
LOW_ROW = 2


def reading(waves, row):
    at_reference, at_signal = timing.reading_times(row, FIRST_READ)
    out = waves["v(out)"]
    return value_at(waves["time"], out, at_signal) - value_at(waves["time"], out, at_reference)


# the other read is moved back by whole read periods onto the first one's time base
def aligned_holds(waves, row, other_row, start, stop):
    time = waves["time"]
    shift = (other_row - row) * timing.READ
    if start < time[0] or stop + shift > time[-1]:
        raise WaveformError(
            f"waveform covers {time[0]:.6g} to {time[-1]:.6g} s, the reads of rows {row} and {other_row} "
            f"need {start:.6g} to {stop + shift:.6g} s (truncated run?)")

    own = time[(time > start) & (time < stop)]
    other = time[(time > start + shift) & (time < stop + shift)] - shift
    grid = np.unique(np.concatenate(([start], own, other, [stop])))
    return grid, np.interp(grid, time, waves[HOLD]), np.interp(grid + shift, time, waves[HOLD])


def main(folder):
    waves = read_wrdata(folder / "channel.txt", COLUMNS)

    sensitivity = (reading(waves, HIGH_ROW) - reading(waves, LOW_ROW)) / (CSOL_HIGH - CSOL_LOW)

    edge = timing.excitation_edge(HIGH_ROW, FIRST_READ)
    opens = timing.hold_opens(HIGH_ROW, FIRST_READ)
    time, hold_high, hold_low = aligned_holds(waves, HIGH_ROW, LOW_ROW, edge, opens)
    settle = settle_time(time, hold_high, hold_low, edge, opens)

    # supply figures from the 150 fF read
    start = timing.read_start(HIGH_ROW, FIRST_READ)
    supply = -mean_over(waves["time"], waves["i(vvdd)"], start, start + timing.READ)
    # each meter runs from the supply into its block, so its current is positive
    shares = {block: mean_over(waves["time"], waves[meter], start, start + timing.READ)
              for block, meter in SUPPLIES.items()}

    print(f"raw_sens_mv_per_ff = {sensitivity * 1e3 / 1e15:.4f}")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"idd_ua = {supply * 1e6:.2f}")
    for block, share in shares.items():
        print(f"idd_{block}_ua = {share * 1e6:.2f}")


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        main(folder)
    except Exception as error:
        print(f"channel post: {error}", file=sys.stderr)
        sys.exit(1)
