import numpy as np
import pytest

from errcap import timing
from errcap.channel_post import FIRST_READ, HIGH_ROW, LOW_ROW, PHASE_COLUMNS
from post_run import figures, run_post

HEADER = "time v(xchannel.xhsig.hold) v(out) i(vvdd) i(vcolumn_supply) i(vread_supply) i(vbuffer_supply) i(vbias_supply)"
SHARES = (0.5, 0.1, 0.3, 0.1)
STOP = timing.read_start(LOW_ROW + 1, FIRST_READ) + 12e-9


# phase windows within a read as the sequencer drives them, from their rising to their falling edge
WINDOWS = {"v(smp_sig_source)": (70e-9, timing.SAMPLE_SIGNAL_END), "v(rd_ref_source)": (125e-9, timing.READ_REFERENCE_END),
           "v(rd_sig_source)": (172.5e-9, timing.READ_SIGNAL_END)}


def bridge(time, rise, fall, vdd):
    up = np.clip((time - rise - 1e-12) / 0.2e-9, 0, 1)
    down = np.clip((time - fall - 1e-12) / 0.2e-9, 0, 1)
    return vdd * (up - down)


def write_phases(path, vdd=1.71, moved=None, stop=STOP):
    time = np.linspace(0, stop, int(round(stop / 0.05e-9)) + 1)
    columns = {name: np.zeros_like(time) for name in PHASE_COLUMNS}
    for row in range(LOW_ROW + 2):
        start = timing.read_start(row, FIRST_READ)
        windows = {name: (start + rise, start + fall) for name, (rise, fall) in WINDOWS.items()}
        windows[f"v(sel{row}_pin)"] = (start, start + timing.READ)
        for name, (rise, fall) in windows.items():
            if moved and moved[:2] == (name, row):
                rise, fall = rise + moved[2], fall + moved[2]
            columns[name] += bridge(time, rise, fall, vdd)
    rows = [" ".join(["time", *PHASE_COLUMNS])]
    rows += [" ".join(f"{value:.12e}" for value in point) for point in zip(time, *columns.values())]
    path.write_text("\n".join(rows) + "\n")


def write_run(path, steps=(0.45, 0.03), taus=(4e-9, 4e-9), levels=(0.30, 0.55), supplies=(-250e-6, -400e-6),
              reference=0.40, drift=2e6, stop=STOP):
    time = np.linspace(0, stop, int(round(stop / 0.1e-9)) + 1)
    hold = np.full_like(time, 0.2)
    out = np.full_like(time, reference)
    current = np.full_like(time, -100e-6)

    # each read's hold steps at its own edge on top of a level and a drift of its own read
    for row, step, tau, level, supply in zip((HIGH_ROW, LOW_ROW), steps, taus, levels, supplies):
        start = timing.read_start(row, FIRST_READ)
        inside = (time >= start) & (time < start + timing.READ)
        after = np.maximum(time - timing.excitation_edge(row, FIRST_READ), 0)
        wave = level + drift * after + step * (1 - np.exp(-after / tau))
        hold[inside] = wave[inside]
        at_reference, at_signal = timing.reading_times(row, FIRST_READ)
        out[(time > at_reference + 1e-9) & (time < at_signal + 1e-9)] = reference + step
        current[inside] = supply

    rows = [HEADER] + [f"{t:.9e} {h:.9e} {o:.9e} {c:.6e} " + " ".join(f"{-c * share:.6e}" for share in SHARES)
                       for t, h, o, c in zip(time, hold, out, current)]
    path.write_text("\n".join(rows) + "\n")
    write_phases(path.parent / "channel_phases.txt", stop=stop)


def settling(taus, steps=(0.45, 0.03)):
    # time after the edge from which the difference stays within 1% of its step up to the hold opening
    time = np.linspace(0, timing.SAMPLE_SIGNAL_END - timing.EXCITATION_FALL, 325001)
    difference = sum(sign * step * (1 - np.exp(-time / tau)) for sign, step, tau in zip((1, -1), steps, taus))
    error = difference - difference[-1]
    return time[np.flatnonzero(np.abs(error) > 0.01 * abs(difference[-1]))[-1]] * 1e9


def test_known_channel(tmp_path):
    write_run(tmp_path / "channel.txt")
    result = run_post("errcap.channel_post", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["raw_sens_mv_per_ff"] == pytest.approx(3.0, rel=1e-3)
    assert values["settle_ns"] == pytest.approx(4 * np.log(100), rel=0.01)
    assert values["idd_ua"] == pytest.approx(250, rel=1e-3)
    assert values["idd_column_ua"] == pytest.approx(125, rel=1e-3)
    assert values["idd_read_ua"] == pytest.approx(25, rel=1e-3)
    assert values["idd_buffer_ua"] == pytest.approx(75, rel=1e-3)
    assert values["idd_bias_ua"] == pytest.approx(25, rel=1e-3)


def test_swapped_rows_change_the_sign_of_sensitivity(tmp_path):
    write_run(tmp_path / "channel.txt", steps=(0.03, 0.45))
    values = figures(run_post("errcap.channel_post", tmp_path).stdout)
    assert values["raw_sens_mv_per_ff"] == pytest.approx(-3.0, rel=1e-3)


def test_slow_settling_reads_long(tmp_path):
    write_run(tmp_path / "channel.txt", taus=(12e-9, 12e-9))
    values = figures(run_post("errcap.channel_post", tmp_path).stdout)
    assert values["settle_ns"] == pytest.approx(settling((12e-9, 12e-9)), rel=0.01)
    assert values["settle_ns"] > 25


@pytest.mark.parametrize("taus", [(8e-9, 2e-9), (2e-9, 8e-9)])
def test_settling_is_that_of_the_difference(tmp_path, taus):
    write_run(tmp_path / "channel.txt", taus=taus)
    values = figures(run_post("errcap.channel_post", tmp_path).stdout)
    assert values["settle_ns"] == pytest.approx(settling(taus), rel=0.01)


def test_supply_comes_from_the_150f_read(tmp_path):
    write_run(tmp_path / "channel.txt", supplies=(-300e-6, -150e-6))
    values = figures(run_post("errcap.channel_post", tmp_path).stdout)
    assert values["idd_ua"] == pytest.approx(300, rel=1e-3)
    assert values["idd_buffer_ua"] == pytest.approx(90, rel=1e-3)


def test_missing_run_fails(tmp_path):
    result = run_post("errcap.channel_post", tmp_path)
    assert result.returncode != 0
    assert "channel.txt" in result.stderr


@pytest.mark.parametrize("stop", [timing.hold_opens(LOW_ROW, FIRST_READ) - 5e-9,
                                  timing.reading_times(LOW_ROW, FIRST_READ)[1] - 1e-9])
def test_run_that_ends_inside_the_second_read_fails(tmp_path, stop):
    write_run(tmp_path / "channel.txt", stop=stop)
    write_phases(tmp_path / "channel_phases.txt")
    result = run_post("errcap.channel_post", tmp_path)
    assert result.returncode != 0
    assert "outside the data" in result.stderr or "truncated" in result.stderr


def test_garbled_line_fails(tmp_path):
    write_run(tmp_path / "channel.txt")
    lines = (tmp_path / "channel.txt").read_text().splitlines()
    lines[3000] = lines[3000].replace("e", "x", 1)
    (tmp_path / "channel.txt").write_text("\n".join(lines) + "\n")
    result = run_post("errcap.channel_post", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_missing_column_fails(tmp_path):
    write_run(tmp_path / "channel.txt")
    lines = (tmp_path / "channel.txt").read_text().splitlines()
    lines = [" ".join(line.split()[:-1]) for line in lines]
    (tmp_path / "channel.txt").write_text("\n".join(lines) + "\n")
    assert run_post("errcap.channel_post", tmp_path).returncode != 0


def test_phases_on_their_clock_edges_pass_at_any_supply(tmp_path):
    write_run(tmp_path / "channel.txt")
    write_phases(tmp_path / "channel_phases.txt", vdd=1.89)
    assert run_post("errcap.channel_post", tmp_path).returncode == 0


def test_a_phase_edge_off_the_clock_fails(tmp_path):
    write_run(tmp_path / "channel.txt")
    write_phases(tmp_path / "channel_phases.txt", moved=("v(smp_sig_source)", LOW_ROW, 50e-12))
    result = run_post("errcap.channel_post", tmp_path)
    assert result.returncode != 0
    assert "v(smp_sig_source)" in result.stderr and "off the clock edges" in result.stderr


@pytest.mark.parametrize("name, row", [("v(rd_ref_source)", HIGH_ROW), ("v(sel2_pin)", LOW_ROW),
                                       ("v(rd_sig_source)", LOW_ROW)])
def test_a_read_a_slot_out_of_place_fails(tmp_path, name, row):
    write_run(tmp_path / "channel.txt")
    write_phases(tmp_path / "channel_phases.txt", moved=(name, row, 5e-9))
    result = run_post("errcap.channel_post", tmp_path)
    assert result.returncode != 0
    assert name in result.stderr and f"row {row}" in result.stderr


def test_a_row_never_selected_fails(tmp_path):
    write_run(tmp_path / "channel.txt")
    write_phases(tmp_path / "channel_phases.txt", moved=("v(sel2_pin)", LOW_ROW, 1e-6))
    assert run_post("errcap.channel_post", tmp_path).returncode != 0


def test_phases_that_end_before_the_second_read_does_fail(tmp_path):
    write_run(tmp_path / "channel.txt")
    write_phases(tmp_path / "channel_phases.txt", stop=timing.read_start(LOW_ROW, FIRST_READ) + 150e-9)
    result = run_post("errcap.channel_post", tmp_path)
    assert result.returncode != 0
    assert "row 2" in result.stderr


def test_missing_phases_fail(tmp_path):
    write_run(tmp_path / "channel.txt")
    (tmp_path / "channel_phases.txt").unlink()
    result = run_post("errcap.channel_post", tmp_path)
    assert result.returncode != 0
    assert "channel_phases.txt" in result.stderr
