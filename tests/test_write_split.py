"""The macro bench's write splits, run in ngspice on known word lines and storage nodes."""
import re
import subprocess

import pytest

from benches import gen_benches

WEAK = (6, 9)   # word, bit


def split_run(tmp_path, weak=False, late_word=None, stuck_word=None):
    """Every word line pulses in its own write cycle, from 3 ns to 8 ns after the edge, and again later as in a read.
    Every cell sits at full rail on its new value, except WEAK if asked, which holds a quarter of the supply at the
    fall of its word line. late_word stays high until its read, stuck_word never falls."""
    _, new, _ = gen_benches.patterns()
    lines = ["write splits on known waves", "vsup vdd 0 1.2"]
    for word in range(gen_benches.WORDS):
        start, read = gen_benches.edge(word + 1), 400 + 20 * word
        points = f"0 0 {start + 3:.2f}n 0 {start + 3.1:.2f}n 1.2"
        if word == late_word:
            points += f" {read + 5}n 1.2 {read + 5.1}n 0"
        elif word != stuck_word:
            points += f" {start + 8:.2f}n 1.2 {start + 8.1:.2f}n 0"
            points += f" {read}n 0 {read + 0.1}n 1.2 {read + 5}n 1.2 {read + 5.1}n 0"
        lines.append(f"vwl{word} xdut.wl{word} 0 pwl({points})")

    for word, value in enumerate(new):
        for bit, level in enumerate(gen_benches.bits(value)):
            q, qb = gen_benches.storage_nodes(word, bit)
            high, low = (q, qb) if level else (qb, q)
            if weak and (word, bit) == WEAK:
                fall = gen_benches.edge(word + 1) + 8.05
                lines.append(f"vh{word}_{bit} {high} 0 pwl(0 1.2 {fall - 3:.2f}n 1.2 {fall + 1:.2f}n 0)")
            else:
                lines.append(f"vh{word}_{bit} {high} 0 1.2")
            lines.append(f"vl{word}_{bit} {low} 0 0")

    lines += [".control", "tran 0.05n 730n 0 0.5n"] + gen_benches.write_splits(new) + [".endc", ".end"]
    path = tmp_path / "splits.sp"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)\s*$", output, re.MULTILINE)}
    return output, figures


def test_full_rail_writes_give_the_whole_supply(tmp_path):
    output, figures = split_run(tmp_path)
    assert "Error" not in output and "ERROR" not in output
    assert figures["write_split_pct"] == pytest.approx(100, abs=0.1)


def test_weak_cell_is_taken_at_its_word_line_fall(tmp_path):
    output, figures = split_run(tmp_path, weak=True)
    assert "Error" not in output and "ERROR" not in output
    assert figures["write_split_pct"] == pytest.approx(25, abs=1)
    assert f"least write split in word {WEAK[0]} bit {WEAK[1]}" in output


def test_word_line_held_past_its_cycle_voids_the_run(tmp_path):
    output, _ = split_run(tmp_path, late_word=4)
    assert "ERROR: wl4 does not fall" in output


def test_word_line_that_never_falls_leaves_no_figure(tmp_path):
    output, figures = split_run(tmp_path, stuck_word=11)
    assert "Error" in output
    assert "write_split_pct" not in figures
