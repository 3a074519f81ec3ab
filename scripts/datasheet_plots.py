#!/usr/bin/env python3
"""Draw the datasheet's curves from the run folders that made its figures.

usage: datasheet_plots.py [RUN]

RUN is the folder of a `signoff run signoff/errcap.toml` (default build/signoff/errcap). The trim codes
at the crossings come from the record that `make crossings` writes, and those of the mismatch samples
from the run's mismatch and offset benches. Every plot names the runs it was drawn from.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from errcap import timing  # noqa: E402
from errcap.channel_post import COLUMNS, FIRST_READ, HIGH_ROW, LOW_ROW, aligned_holds  # noqa: E402
from errcap.waveform import read_wrdata  # noqa: E402

CORNERS = ("tt", "slow", "fast")
CROSSINGS = ("ss_cold", "ff_hot_low", "ss_passives_low", "ff_passives_high")
SIZE = (5.0, 3.2)
DPI = 100


class PlotError(Exception):
    pass


def bench_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    return folder


def figures(log_path):
    text = log_path.read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def sweep_points(log_path):
    points = re.findall(r"^Csol (\d+) fF: reading (\S+) mV", log_path.read_text(), re.M)
    if len(points) < 5:
        raise PlotError(f"{log_path}: {len(points)} sweep points, expected five")
    points = points[-5:]
    return np.array([float(csol) for csol, _ in points]), np.array([float(reading) for _, reading in points])


def save(figure, name, source):
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = ROOT / "doc" / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


def reading_plot(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        log = bench_folder(run, "trim", corner) / "command.log"
        csol, reading = sweep_points(log)
        slope = figures(log)["sens_mv_per_ff"]
        axes.plot(csol, reading, "o-", label=f"{corner}, {slope:.3f} mV/fF")
    axes.set_xlabel("Csol (fF)")
    axes.set_ylabel("reading (mV)")
    axes.set_title("Trimmed reading against Csol, extracted core", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "datasheet_reading.png", "trim bench of signoff run signoff/errcap.toml")


def settling_plot(run):
    figure, axes = plt.subplots(figsize=SIZE)
    edge = timing.excitation_edge(HIGH_ROW, FIRST_READ)
    opens = timing.hold_opens(HIGH_ROW, FIRST_READ)
    for corner in CORNERS:
        folder = bench_folder(run, "channel", corner)
        waves = read_wrdata(folder / "channel.txt", COLUMNS)
        time, hold_high, hold_low = aligned_holds(waves, HIGH_ROW, LOW_ROW, edge - 2e-9, opens)
        difference = hold_high - hold_low
        window = (time >= edge - 2e-9) & (time <= opens)
        final = np.interp(opens, time, difference)
        start = np.interp(edge, time, difference)
        error = (difference[window] - final) / (final - start) * 100
        axes.plot((time[window] - edge) * 1e9, error, label=corner)
    axes.axhspan(-1, 1, color="0.85")
    axes.axvline(30, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_ylim(-10, 10)
    axes.set_xlabel("time after the excitation edge (ns)")
    axes.set_ylabel("error of the 150 fF - 10 fF step (%)")
    axes.set_title("Signal-hold settling, extracted core", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "datasheet_settling.png", "channel bench of signoff run signoff/errcap.toml")


def crossing_codes():
    """Trim codes at the crossings, from the record that `make crossings` writes."""
    record = ROOT / "doc" / "crossings.rst"
    section = re.search(r"^trim\n-+\n(.*?)(?=^\w+\n-+\n|\Z)", record.read_text(), re.M | re.S)
    if not section:
        raise PlotError(f"{record.relative_to(ROOT)}: no trim section")
    codes = {}
    for crossing, figure, value in re.findall(r"^(\w+) +(gain_code|offset_code) +(\S+)", section.group(1), re.M):
        codes.setdefault(crossing, {})[figure] = float(value)
    missing = [crossing for crossing in CROSSINGS if len(codes.get(crossing, {})) != 2]
    if missing:
        raise PlotError(f"{record.relative_to(ROOT)}: no trim codes for {', '.join(missing)}")
    return [(crossing, codes[crossing]["gain_code"], codes[crossing]["offset_code"]) for crossing in CROSSINGS]


def sample_codes(run, bench, figure):
    logs = sorted((run / "spec" / bench).glob("tt_sample_*/command.log"))
    if not logs:
        raise PlotError(f"{run / 'spec' / bench}: no mismatch samples")
    return [figures(log)[figure] for log in logs]


def trim_codes_plot(run):
    cases = []
    for corner in CORNERS:
        values = figures(bench_folder(run, "trim", corner) / "command.log")
        cases.append((corner, values["gain_code"], values["offset_code"]))
    cases += crossing_codes()
    gains = sample_codes(run, "mismatch", "gain_code")
    offsets = sample_codes(run, "offset", "offset_code")

    figure, axes = plt.subplots(figsize=SIZE)
    positions = np.arange(len(cases))
    axes.bar(positions - 0.2, [gain for _, gain, _ in cases], width=0.4, label="gain code")
    axes.bar(positions + 0.2, [offset for _, _, offset in cases], width=0.4, label="offset code")
    spot = len(cases)
    axes.plot(np.full(len(gains), spot - 0.2), gains, "k_", markersize=12, label="gain code, mismatch")
    axes.plot(np.full(len(offsets), spot + 0.2), offsets, "r_", markersize=12, label="offset code, mismatch")
    labels = [name for name, _, _ in cases] + [f"mismatch ({len(gains)}, {len(offsets)})"]
    axes.set_xticks(np.arange(len(labels)))
    axes.set_xticklabels(labels, rotation=30, ha="right", fontsize=7)
    axes.set_ylim(0, 19)
    axes.set_yticks(range(0, 16, 3))
    axes.set_ylabel("code")
    axes.set_title("Trim codes over corners, crossings and mismatch", fontsize=9)
    axes.grid(axis="y", alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    save(figure, "datasheet_trim_codes.png",
         "trim, mismatch and offset benches of signoff run signoff/errcap.toml; make crossings")


def noise_plot(run):
    folders = sorted((run / "spec" / "noise").glob("tt*"))
    if not folders:
        raise PlotError(f"{run / 'spec' / 'noise'}: no noise run at tt")
    figure, axes = plt.subplots(figsize=SIZE)
    for folder in folders:
        for name, label in (("noise_track.txt", "tracking path at fol"), ("noise_buffer.txt", "buffer read at out")):
            data = read_wrdata(folder / name, ["onoise_spectrum"], scale="frequency")
            axes.loglog(data["frequency"], data["onoise_spectrum"] * 1e9, label=f"{label}, {folder.name}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.set_title("Output noise spectra (.noise), extracted core", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6)
    save(figure, "datasheet_noise.png", "noise bench of signoff run signoff/errcap.toml")


def main(run):
    run = Path(run).resolve()
    for plot in (reading_plot, settling_plot, trim_codes_plot, noise_plot):
        plot(run)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "errcap")
    except (PlotError, OSError, KeyError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
