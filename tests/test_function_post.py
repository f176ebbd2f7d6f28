"""Whole-macro post: error count, wake-up time and separation on signals with known answers."""
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import function_post as post

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def write_waves(path, time, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")


def square_outputs(time, words=2, bits=2, supply=1.2, flip_at=None):
    """match0 and rdata1 rise at 5 ns; with flip_at, match1 rises there as well."""
    columns = {"v(vdd)": np.full_like(time, supply)}
    for word in range(words):
        columns[f"v(match{word})"] = np.where(time > 5e-9, supply, 0.0) if word == 0 else np.zeros_like(time)
    for bit in range(bits):
        columns[f"v(rdata{bit})"] = np.where(time > 5e-9, supply, 0.0) if bit == 1 else np.zeros_like(time)
    columns["v(ready)"] = np.full_like(time, supply)
    if flip_at is not None:
        columns["v(match1)"] = np.where(time > flip_at, supply, 0.0)
    return columns


def record(checks, words=2, bits=2):
    return {"words": words, "bits": bits, "checks": checks}


def test_matching_outputs_give_no_error(tmp_path):
    time = np.linspace(0, 10e-9, 101)
    write_waves(tmp_path / "x.waves", time, square_outputs(time))
    waves = post.read_waves(tmp_path / "x.waves")
    checks = [{"t_ns": 2.0, "match": 0, "rdata": 0, "ready": 1}, {"t_ns": 8.0, "match": 1, "rdata": 2, "ready": 1}]
    assert post.count_errors(waves, record(checks))[0] == 0


def test_each_wrong_bit_counts_once(tmp_path):
    time = np.linspace(0, 10e-9, 101)
    write_waves(tmp_path / "x.waves", time, square_outputs(time, flip_at=7e-9))
    waves = post.read_waves(tmp_path / "x.waves")
    # match1 wrong at 8 ns; rdata expected as bit 0 instead of bit 1 gives two more
    checks = [{"t_ns": 8.0, "match": 1, "rdata": 1, "ready": 1}]
    assert post.count_errors(waves, record(checks))[0] == 3


def test_a_level_in_the_middle_is_an_error(tmp_path):
    time = np.linspace(0, 10e-9, 101)
    columns = square_outputs(time)
    columns["v(ready)"] = np.full_like(time, 0.6)
    write_waves(tmp_path / "x.waves", time, columns)
    waves = post.read_waves(tmp_path / "x.waves")
    checks = [{"t_ns": 2.0, "match": 0, "rdata": 0, "ready": 1}, {"t_ns": 3.0, "match": 0, "rdata": 0, "ready": 0}]
    assert post.count_errors(waves, record(checks))[0] == 2


def test_a_check_outside_the_run_fails(tmp_path):
    time = np.linspace(0, 10e-9, 101)
    write_waves(tmp_path / "x.waves", time, square_outputs(time))
    waves = post.read_waves(tmp_path / "x.waves")
    with pytest.raises(post.MeasureError):
        post.count_errors(waves, record([{"t_ns": 20.0, "match": 0, "rdata": 0, "ready": 1}]))


def test_wake_time_is_release_to_last_settling(tmp_path):
    time = np.linspace(0, 40e-9, 401)
    columns = square_outputs(time)
    # match0 is the expected hit, up at 5 ns; match1 pulses high until 12 ns, then settles low
    columns["v(match1)"] = np.where((time > 8e-9) & (time < 12e-9), 1.2, 0.0)
    write_waves(tmp_path / "x.waves", time, columns)
    waves = post.read_waves(tmp_path / "x.waves")
    wake = {"words": 2, "wake_flags_ns": [4.0, 20.0], "expected_flags": 1, "release_ns": 1.0}
    assert post.wake_time(waves, wake) == pytest.approx(11.0, abs=0.15)
    wake["expected_flags"] = 2  # the other word: match1 ends low, so it never settles
    assert math.isinf(post.wake_time(waves, wake))


def test_separation_is_signed_by_the_stored_bit(tmp_path):
    time = np.linspace(0, 10e-9, 101)
    # q dips to 0.8 V against qb at 0.3 V, so the least distance is 0.5 V / sqrt 2
    q = 1.2 - 0.4 * np.exp(-((time - 5e-9) / 1e-9) ** 2)
    qb = np.full_like(time, 0.3)
    write_waves(tmp_path / "c.waves", time, {"v(a.q)": q, "v(a.qb)": qb})
    waves = post.read_waves(tmp_path / "c.waves")
    cells = {"separation_window_ns": [0.0, 10.0], "cells": [{"q": "a.q", "qb": "a.qb", "level": 1}]}
    assert post.separation(waves, cells) == pytest.approx(500 / math.sqrt(2), rel=1e-3)
    cells["cells"][0]["level"] = 0  # the same traces read as a stored 0 lie on the wrong side
    assert post.separation(waves, cells) < -300


def test_garbled_short_and_missing_waves_fail(tmp_path):
    with pytest.raises(post.MeasureError):
        post.read_waves(CASES / "garbled_waves.txt")
    with pytest.raises(post.MeasureError):
        post.read_waves(tmp_path / "none.waves")
    time = np.linspace(0, 1e-9, 4)
    write_waves(tmp_path / "short.waves", time, {"v(vdd)": np.full_like(time, 1.2)})
    with pytest.raises(post.MeasureError):
        post.read_waves(tmp_path / "short.waves")


def test_the_command_exits_non_zero_without_waves(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.function_post", "macro"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "errors =" not in done.stdout
