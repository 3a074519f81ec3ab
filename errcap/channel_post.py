import os
import sys
from pathlib import Path

import numpy as np

from errcap import timing
from errcap.settling import settle_time
from errcap.waveform import mean_over, read_wrdata, value_at

CSOL_HIGH = 150e-15
CSOL_LOW = 10e-15
SUPPLIES = {"column": "i(vcolumn_supply)", "read": "i(vread_supply)", "buffer": "i(vbuffer_supply)",
            "bias": "i(vbias_supply)"}
COLUMNS = ["v(xchannel.xhsig.hold)", "v(out)", "i(vvdd)", *SUPPLIES.values()]

# the sequencer's first read, of row 0, starts on the second clock edge, one period after the edge
# that takes the reset; the measured read of row 1 is the second
FIRST_READ = 10e-9
READ_INDEX = 1


def reading(waves):
    at_reference, at_signal = timing.reading_times(READ_INDEX, FIRST_READ)
    out = waves["v(out)"]
    return value_at(waves["time"], out, at_signal) - value_at(waves["time"], out, at_reference)


def on_common_time(high, low):
    start = max(high["time"][0], low["time"][0])
    stop = min(high["time"][-1], low["time"][-1])
    time = np.union1d(high["time"], low["time"])
    time = time[(time >= start) & (time <= stop)]
    hold = "v(xchannel.xhsig.hold)"
    return time, np.interp(time, high["time"], high[hold]), np.interp(time, low["time"], low[hold])


def main(folder):
    high = read_wrdata(folder / "channel_150.txt", COLUMNS[:])
    low = read_wrdata(folder / "channel_10.txt", COLUMNS[:])

    sensitivity = (reading(high) - reading(low)) / (CSOL_HIGH - CSOL_LOW)

    edge = timing.excitation_edge(READ_INDEX, FIRST_READ)
    opens = timing.hold_opens(READ_INDEX, FIRST_READ)
    time, hold_high, hold_low = on_common_time(high, low)
    settle = settle_time(time, hold_high, hold_low, edge, opens)

    start = timing.read_start(READ_INDEX, FIRST_READ)
    supply = -mean_over(high["time"], high["i(vvdd)"], start, start + timing.READ)
    # each meter runs from the supply into its block, so its current is positive
    shares = {block: mean_over(high["time"], high[meter], start, start + timing.READ)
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
