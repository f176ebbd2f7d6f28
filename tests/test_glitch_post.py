"""Flag glitch count on flags with known crossings."""
import numpy as np
import pytest

from measure import glitch_post as post
from measure.function_post import MeasureError, read_waves

SUPPLY = 1.2


def waves_with(flag):
    time = np.linspace(0, 60e-9, 601)
    return {"time": time, "v(vdd)": np.full_like(time, SUPPLY), "v(match)": flag(time)}


WINDOWS = [{"from_ns": 0, "to_ns": 20, "level": 0, "changes": 0},
           {"from_ns": 20, "to_ns": 40, "level": 1, "changes": 1},
           {"from_ns": 40, "to_ns": 60, "level": 1, "changes": 0}]


def clean(time):
    return np.where(time > 21.5e-9, SUPPLY, 0.0)


def test_clean_flag_has_no_glitch():
    assert post.count(waves_with(clean), WINDOWS)[:2] == (0, 0)


def test_pulse_where_the_flag_must_hold_counts_two_crossings():
    def pulsed(time):
        dip = (time > 45e-9) & (time < 46e-9)
        return np.where(dip, 0.0, clean(time))
    glitches, errors, _ = post.count(waves_with(pulsed), WINDOWS)
    assert (glitches, errors) == (2, 0)


def test_runt_toward_a_hit_before_the_change_counts():
    def runt(time):
        early = (time > 20.5e-9) & (time < 20.8e-9)
        return np.where(early, SUPPLY, clean(time))
    assert post.count(waves_with(runt), WINDOWS)[0] == 2


def test_missing_change_is_an_error_not_a_glitch():
    glitches, errors, _ = post.count(waves_with(lambda time: np.zeros_like(time)), WINDOWS)
    assert (glitches, errors) == (0, 2)


def test_wrong_sign_of_the_threshold_is_seen():
    """A flag that sits at 0.4 of the supply is low: the count must use half the supply, not a fixed level."""
    glitches, errors, _ = post.count(waves_with(lambda time: np.full_like(time, 0.4 * SUPPLY)), WINDOWS[:1])
    assert (glitches, errors) == (0, 0)
    glitches, errors, _ = post.count(waves_with(lambda time: np.full_like(time, 0.6 * SUPPLY)), WINDOWS[:1])
    assert (glitches, errors) == (0, 1)


def test_window_outside_the_run_fails():
    with pytest.raises(MeasureError, match="no timepoints"):
        post.count(waves_with(clean), [{"from_ns": 100, "to_ns": 120, "level": 0, "changes": 0}])


def test_missing_and_garbled_waves_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such waves file"):
        read_waves(tmp_path / "flag_glitch.waves")
    (tmp_path / "flag_glitch.waves").write_text("time v(vdd) v(match)\n0 1.2 nonsense\n")
    with pytest.raises(MeasureError, match="unreadable row"):
        read_waves(tmp_path / "flag_glitch.waves")


def test_main_without_waves_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        post.main(["flag_glitch"])
