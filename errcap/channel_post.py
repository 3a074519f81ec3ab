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
PHASES = ["rst", "smp_ref", "inj", "smp_sig", "pre", "rd_ref", "rd_sig"]
SELECTS = [0, 1, 2, 3]
PHASE_COLUMNS = [f"v({phase}_source)" for phase in PHASES] + [f"v(sel{row}_pin)" for row in SELECTS]

# The sequencer's first read, of row 0, starts on the second clock edge, one period after the edge
# that takes the reset. A scan reads row N as read N, so the two measured rows are reads 1 and 2.
FIRST_READ = 10e-9
CSOL_HIGH = 150e-15
CSOL_LOW = 10e-15
HIGH_ROW = 1
LOW_ROW = 2

# A bridge output crosses half its swing 1 ps (d_cosim) and half of its 0.2 ns ramp (dac_bridge) after
# the clock edge that made it, and every phase and row select changes on a clock edge.
CLOCK_PERIOD = 5e-9
EDGE_DELAY = 1e-12 + 0.1e-9
EDGE_TOLERANCE = 2e-12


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


def crossings(time, values):
    top = float(np.max(values))
    if top < 0.5:
        return []
    above = values > top / 2
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (top / 2 - values[index]) / (values[index + 1] - values[index])
        found.append((float(time[index] + fraction * (time[index + 1] - time[index])), bool(above[index + 1])))
    return found


def check_phases(phases):
    edges = {name: crossings(phases["time"], phases[name]) for name in PHASE_COLUMNS}
    for name, found in edges.items():
        for at, _ in found:
            edge = (at - EDGE_DELAY) / (CLOCK_PERIOD / 2)
            if abs(edge - round(edge)) * CLOCK_PERIOD / 2 > EDGE_TOLERANCE:
                raise WaveformError(f"{name} switches at {at * 1e9:.4f} ns, off the clock edges")

    # the edges that the reads and the settling are taken against
    for row in (HIGH_ROW, LOW_ROW):
        start = timing.read_start(row, FIRST_READ)
        expected = [(f"v(sel{row}_pin)", True, start), (f"v(sel{row}_pin)", False, start + timing.READ),
                    ("v(smp_sig_source)", False, start + timing.SAMPLE_SIGNAL_END),
                    ("v(rd_ref_source)", False, start + timing.READ_REFERENCE_END),
                    ("v(rd_sig_source)", False, start + timing.READ_SIGNAL_END)]
        for name, rising, edge in expected:
            if not any(up == rising and abs(at - edge - EDGE_DELAY) <= EDGE_TOLERANCE for at, up in edges[name]):
                raise WaveformError(
                    f"{name} does not {'rise' if rising else 'fall'} at {edge * 1e9:.1f} ns in the read of row {row}")


def main(folder):
    waves = read_wrdata(folder / "channel.txt", COLUMNS)
    check_phases(read_wrdata(folder / "channel_phases.txt", PHASE_COLUMNS))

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
