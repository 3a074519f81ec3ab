import numpy as np
import pytest

from errcap import timing
from errcap.channel_post import FIRST_READ, READ_INDEX
from post_run import figures, run_post

HEADER = "time v(xchannel.xhsig.hold) v(out) i(vvdd) i(vcolumn_supply) i(vread_supply) i(vbuffer_supply) i(vbias_supply)"
SHARES = (0.5, 0.1, 0.3, 0.1)


def write_run(path, step, tau, reference, drift=2e5, supply=-250e-6):
    time = np.linspace(0, timing.read_start(READ_INDEX + 1, FIRST_READ) + 20e-9, (READ_INDEX + 1) * 2000 + 301)
    edge = timing.excitation_edge(READ_INDEX, FIRST_READ)
    hold = 0.3 + drift * np.maximum(time - edge, 0) * 1e-6
    hold = hold + np.where(time > edge, step * (1 - np.exp(-(time - edge) / tau)), 0)
    at_reference, at_signal = timing.reading_times(READ_INDEX, FIRST_READ)
    out = np.where(time < at_reference + 1e-9, reference, reference + step)
    current = np.full_like(time, supply)
    rows = [HEADER] + [f"{t:.6e} {h:.9e} {o:.9e} {c:.6e} " + " ".join(f"{-c * share:.6e}" for share in SHARES)
                       for t, h, o, c in zip(time, hold, out, current)]
    path.write_text("\n".join(rows) + "\n")


def test_known_channel(tmp_path):
    write_run(tmp_path / "channel_150.txt", step=0.45, tau=4e-9, reference=0.40)
    write_run(tmp_path / "channel_10.txt", step=0.03, tau=4e-9, reference=0.40)
    result = run_post("errcap.channel_post", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["raw_sens_mv_per_ff"] == pytest.approx(3.0, rel=1e-3)
    assert values["settle_ns"] == pytest.approx(4.6 * 4, rel=0.03)
    assert values["idd_ua"] == pytest.approx(250, rel=1e-3)
    assert values["idd_column_ua"] == pytest.approx(125, rel=1e-3)
    assert values["idd_read_ua"] == pytest.approx(25, rel=1e-3)
    assert values["idd_buffer_ua"] == pytest.approx(75, rel=1e-3)
    assert values["idd_bias_ua"] == pytest.approx(25, rel=1e-3)


def test_swapped_runs_change_the_sign_of_sensitivity(tmp_path):
    write_run(tmp_path / "channel_150.txt", step=0.03, tau=4e-9, reference=0.40)
    write_run(tmp_path / "channel_10.txt", step=0.45, tau=4e-9, reference=0.40)
    values = figures(run_post("errcap.channel_post", tmp_path).stdout)
    assert values["raw_sens_mv_per_ff"] == pytest.approx(-3.0, rel=1e-3)


def test_slow_settling_reads_long(tmp_path):
    write_run(tmp_path / "channel_150.txt", step=0.45, tau=12e-9, reference=0.40)
    write_run(tmp_path / "channel_10.txt", step=0.03, tau=12e-9, reference=0.40)
    values = figures(run_post("errcap.channel_post", tmp_path).stdout)
    assert values["settle_ns"] > 30


def test_missing_run_fails(tmp_path):
    write_run(tmp_path / "channel_150.txt", step=0.45, tau=4e-9, reference=0.40)
    result = run_post("errcap.channel_post", tmp_path)
    assert result.returncode != 0
    assert "channel_10.txt" in result.stderr


def test_truncated_run_fails(tmp_path):
    write_run(tmp_path / "channel_150.txt", step=0.45, tau=4e-9, reference=0.40)
    write_run(tmp_path / "channel_10.txt", step=0.03, tau=4e-9, reference=0.40)
    lines = (tmp_path / "channel_10.txt").read_text().splitlines()
    (tmp_path / "channel_10.txt").write_text("\n".join(lines[:3000]) + "\n")
    assert run_post("errcap.channel_post", tmp_path).returncode != 0
