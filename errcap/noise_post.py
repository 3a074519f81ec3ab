import os
import sys
from pathlib import Path

import numpy as np

from errcap import timing
from errcap.noise import difference_rms, ktc_rms, shared_ktc_rms, spectrum_rms
from errcap.waveform import read_wrdata

# both holds are 100 fF MIMs
HOLD = 100e-15


def spectrum(path, name):
    data = read_wrdata(path, [name], scale="frequency")
    return data["frequency"], data[name]


def estimate(folder, temp_c):
    """Parts of the output noise from the files of a noise run, in V rms."""
    # tracking path at fol, filtered by the sampling gate into the hold; the gate's own
    # noise is the hold's kT/C, counted apart
    freq, track = spectrum(folder / "noise_track.txt", "onoise_spectrum")
    transfer_freq, transfer = spectrum(folder / "hold_transfer.txt", "transfer")
    track = track * np.interp(freq, transfer_freq, transfer)
    freq_buffer, buffer = spectrum(folder / "noise_buffer.txt", "onoise_spectrum")

    # each reading is the difference of two samples of each path
    track_cds = difference_rms(freq, track, timing.SAMPLE_SIGNAL_END - timing.SAMPLE_REFERENCE_END)
    buffer_cds = difference_rms(freq_buffer, buffer, timing.READ_SIGNAL_END - timing.READ_REFERENCE_END)
    holds = ktc_rms(HOLD, temp_c)

    # the buffer input keeps the kT/C of its precharge and shares it with the hold it reads, once a read
    bufin = read_wrdata(folder / "bufin_capacitance.txt", ["bufin_capacitance"], scale="frequency")
    bufin_capacitance = float(np.median(bufin["bufin_capacitance"]))
    precharge = shared_ktc_rms(bufin_capacitance, HOLD, temp_c)
    total = np.sqrt(track_cds ** 2 + buffer_cds ** 2 + 2 * holds ** 2 + 2 * precharge ** 2)

    return {"out": float(total), "track_cds": track_cds, "buffer_cds": buffer_cds,
            "track_sample": spectrum_rms(freq, track), "buffer_sample": spectrum_rms(freq_buffer, buffer),
            "hold_ktc": holds, "precharge_ktc": precharge, "bufin_capacitance": bufin_capacitance}


def main(folder, temp_c):
    parts = estimate(folder, temp_c)
    print(f"out_mv_rms = {parts['out'] * 1e3:.4f}")
    print(f"track_cds_mv_rms = {parts['track_cds'] * 1e3:.4f}")
    print(f"buffer_cds_mv_rms = {parts['buffer_cds'] * 1e3:.4f}")
    print(f"track_sample_mv_rms = {parts['track_sample'] * 1e3:.4f}")
    print(f"buffer_sample_mv_rms = {parts['buffer_sample'] * 1e3:.4f}")
    print(f"hold_ktc_mv_rms = {parts['hold_ktc'] * 1e3:.4f}")
    print(f"precharge_ktc_mv_rms = {parts['precharge_ktc'] * 1e3:.4f}")
    print(f"bufin_ff = {parts['bufin_capacitance'] * 1e15:.3f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ["SIGNOFF_TEMP"]))
    except Exception as error:
        print(f"noise post: {error}", file=sys.stderr)
        sys.exit(1)
