"""Flag glitch count on flags with known crossings, against a strobe that opens 1 ns into every search."""
import json
import re
from pathlib import Path

import numpy as np
import pytest

from measure import glitch_post as post
from measure.function_post import MeasureError, read_waves

SUPPLY = 1.2
STROBES_NS = (21.0, 41.0, 61.0)
BENCHES = Path(__file__).resolve().parent.parent / "benches"


def ramp(time, at_ns):
    """0 before and 1 after at_ns, through a 100 ps ramp that crosses one half exactly at at_ns."""
    return np.clip((time - at_ns * 1e-9) / 100e-12 + 0.5, 0.0, 1.0)


def waves_with(flag):
    """flag: a function of time in ns that gives the flag as a share of the supply."""
    time = np.linspace(0, 80e-9, 8001)
    strobe = sum(ramp(time, rise) - ramp(time, rise + 9.0) for rise in STROBES_NS)
    return {"time": time, "v(vdd)": np.full_like(time, SUPPLY), "v(match)": SUPPLY * flag(time),
            "v(strobe)": SUPPLY * strobe}


def changes_at(*moments):
    """A flag low at the start that changes at each moment (ns)."""
    return lambda time: sum((-1) ** index * ramp(time, moment) for index, moment in enumerate(moments))


def window(start, end, level, changes, search=True):
    return {"from_ns": start, "to_ns": end, "level": level, "changes": changes, "search": search}


RESET = window(0, 20, 0, 0, search=False)
MATCH = window(20, 40, 1, 1)
MATCH_AFTER_MATCH = window(40, 60, 1, 0)
MISS_AFTER_MATCH = window(40, 60, 0, 1)


def test_clean_flag_has_no_glitch():
    glitches, errors, notes, delay, latest = post.count(waves_with(changes_at(21.3)), [RESET, MATCH, MATCH_AFTER_MATCH])
    assert (glitches, errors, notes) == (0, 0, [])
    assert delay == pytest.approx(0.3e-9, abs=1e-13)
    assert latest == pytest.approx(delay)


def test_pulse_where_the_flag_must_hold_counts_two_crossings():
    glitches, errors, _, _, _ = post.count(waves_with(changes_at(21.3, 45.0, 46.0)), [RESET, MATCH, MATCH_AFTER_MATCH])
    assert (glitches, errors) == (2, 0)


def test_runt_toward_a_hit_before_the_strobe_counts():
    glitches, errors, _, _, _ = post.count(waves_with(changes_at(20.5, 20.8, 21.3)), [RESET, MATCH, MATCH_AFTER_MATCH])
    assert (glitches, errors) == (2, 0)


def test_missing_change_is_an_error_not_a_glitch():
    glitches, errors, _, _, _ = post.count(waves_with(changes_at(21.3)), [RESET, MATCH, MISS_AFTER_MATCH])
    assert (glitches, errors) == (0, 1)


def test_change_within_a_latch_delay_of_the_strobe_holds():
    glitches, errors, _, delay, latest = post.count(waves_with(changes_at(21.3, 41.25)), [RESET, MATCH, MISS_AFTER_MATCH])
    assert (glitches, errors) == (0, 0)
    assert (delay, latest) == (pytest.approx(0.3e-9, abs=1e-13), pytest.approx(0.3e-9, abs=1e-13))


def test_change_later_than_a_latch_delay_after_the_strobe_counts():
    glitches, errors, notes, delay, latest = post.count(waves_with(changes_at(21.3, 41.45)),
                                                        [RESET, MATCH, MISS_AFTER_MATCH])
    assert (glitches, errors) == (1, 0)
    assert delay == pytest.approx(0.3e-9, abs=1e-13)
    assert latest == pytest.approx(0.45e-9, abs=1e-13)
    assert "41.450" in notes[0]


def test_the_longest_match_delay_sets_the_latch_delay():
    """Matches 300 and 400 ps after their strobes, around a miss, in both orders."""
    windows = [RESET, MATCH, MISS_AFTER_MATCH, window(60, 80, 1, 1)]
    for first, second in ((0.3, 0.4), (0.4, 0.3)):
        flag = changes_at(21.0 + first, 41.2, 61.0 + second)
        glitches, errors, _, delay, latest = post.count(waves_with(flag), windows)
        assert (glitches, errors) == (0, 0)
        assert delay == pytest.approx(0.4e-9, abs=1e-13)
        assert latest == pytest.approx(0.4e-9, abs=1e-13)


def test_change_before_the_strobe_counts_only_in_a_search():
    flag = waves_with(changes_at(21.3, 40.5))
    assert post.count(flag, [RESET, MATCH, MISS_AFTER_MATCH])[:2] == (1, 0)
    assert post.count(flag, [RESET, MATCH, dict(MISS_AFTER_MATCH, search=False)])[:2] == (0, 0)


def test_threshold_is_half_the_supply():
    """A flag that goes from 0.4 to 0.6 of the supply changes, and one that goes from 0.3 to 0.45 does not."""
    rising = lambda time: 0.4 + 0.2 * ramp(time, 21.3)
    assert post.count(waves_with(rising), [RESET, MATCH])[:2] == (0, 0)
    with pytest.raises(MeasureError, match="latch delay is unknown"):
        post.count(waves_with(lambda time: 0.3 + 0.15 * ramp(time, 21.3)), [RESET, MATCH])


def test_no_match_to_time_the_latch_fails():
    with pytest.raises(MeasureError, match="latch delay is unknown"):
        post.count(waves_with(lambda time: np.zeros_like(time)), [RESET, MATCH])


def test_window_outside_the_run_fails():
    with pytest.raises(MeasureError, match="no timepoints"):
        post.count(waves_with(changes_at(21.3)), [RESET, MATCH, window(100, 120, 1, 0)])


def test_window_without_its_search_key_fails():
    with pytest.raises(MeasureError, match="lacks search"):
        post.count(waves_with(changes_at(21.3)), [{"from_ns": 0, "to_ns": 20, "level": 0, "changes": 0}])


def test_waves_without_the_strobe_fail():
    waves = waves_with(changes_at(21.3))
    del waves["v(strobe)"]
    with pytest.raises(MeasureError, match="no strobe"):
        post.count(waves, [RESET, MATCH])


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


def test_windows_follow_the_deck():
    """The hand-written deck's search pulses and stop time against the windows that the generator wrote."""
    deck = (BENCHES / "flag_glitch.sp").read_text()
    record = json.loads((BENCHES / "flag_glitch.checks.json").read_text())
    stop = float(re.search(r"^tran \S+ (\S+)n ", deck, re.MULTILINE).group(1))
    assert stop == record["stop_ns"] == record["windows"][-1]["to_ns"]
    pulse = re.search(r"^vsrch srch_in 0 pwl\((.*?)\)", deck, re.MULTILINE | re.DOTALL).group(1)
    words = pulse.replace("\n+", " ").split()
    rises = [float(words[index].rstrip("n")) for index in range(0, len(words) - 3, 2)
             if words[index + 1] == "0" and words[index + 3] == "{vdd}"]
    assert rises == [window["from_ns"] for window in record["windows"] if window["search"]]
    for before, after in zip(record["windows"], record["windows"][1:]):
        assert before["to_ns"] == after["from_ns"]
