import math
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from layout import rules

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# layout helpers

def write_gds(path, boxes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for spec, (left, bottom, right, top_edge) in boxes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return str(path)


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)),
            (PSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


# an N+ area and its tie away from the metal under test, for the spacing cases
FRONT_END = nplus(0, -50, 1, -49) + tie(3, -50, 4, -49)


def run(path, *options):
    return rules.main([str(path), *options])


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def measure(tmp_path, capsys, boxes, *options):
    path = write_gds(tmp_path / "case.gds", boxes)
    code = run(path, *options)
    output = capsys.readouterr()
    assert code == 0, output.err
    found = figures(output.out)
    assert set(found) == {"tie_distance_um", "spacing_margin_um"}
    return found, output.out


# LU.b

@pytest.mark.parametrize("gap", [19.0, 21.0])
def test_tie_distance_is_taken_from_the_far_end(tmp_path, capsys, gap):
    # N+ from x = 0 to 5, tie from x = gap: the far end of the N+ is gap away
    boxes = nplus(0, 0, 5, 1) + tie(gap, 0, gap + 1, 1)
    found, _ = measure(tmp_path, capsys, boxes)
    assert found["tie_distance_um"] == pytest.approx(gap, abs=0.005)


def test_tie_distance_is_euclidean(tmp_path, capsys):
    # An octagon or square sizing would be off by several tenths here.
    boxes = nplus(0, 0, 0.5, 0.5) + tie(12.5, 16.5, 13.5, 17.5)
    found, _ = measure(tmp_path, capsys, boxes)
    assert found["tie_distance_um"] == pytest.approx(math.hypot(12.5, 16.5), abs=0.005)


def test_middle_of_a_diffusion_between_two_ties(tmp_path, capsys):
    # the farthest point is no vertex of the N+ area
    boxes = nplus(0, 0, 40, 1) + tie(-2, 0, -1, 1) + tie(41, 0, 42, 1)
    found, out = measure(tmp_path, capsys, boxes)
    assert found["tie_distance_um"] == pytest.approx(21.0, abs=0.005)
    assert "(20.000, 0.500)" in out


def test_tie_in_nwell_does_not_count(tmp_path, capsys):
    boxes = nplus(0, 0, 1, 1) + tie(3, 0, 4, 1) + [(NWELL, (2, -1, 5, 2))] + tie(15, 0, 16, 1)
    found, _ = measure(tmp_path, capsys, boxes)
    assert found["tie_distance_um"] == pytest.approx(15.0, abs=0.005)


def test_nplus_in_nwell_does_not_count(tmp_path, capsys):
    # an N-well tap far from every substrate tie
    boxes = nplus(0, 0, 1, 1) + tie(3, 0, 4, 1) + nplus(100, 0, 101, 1) + [(NWELL, (99, -1, 102, 2))]
    found, _ = measure(tmp_path, capsys, boxes)
    assert found["tie_distance_um"] == pytest.approx(3.0, abs=0.005)


def test_no_tie_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "case.gds", nplus(0, 0, 1, 1))
    assert run(path) != 0
    output = capsys.readouterr()
    assert "no substrate tie" in output.err
    assert figures(output.out) == {}


def test_no_nplus_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "case.gds", tie(0, 0, 1, 1))
    assert run(path) != 0
    output = capsys.readouterr()
    assert "no N+ active" in output.err
    assert figures(output.out) == {}


# wide-line spacing

def pair_of_lines(spec, wide_width, length, space, side, order, neighbour_width=0.2):
    wide = (spec, (0, 0, wide_width, length))
    if side == "right":
        left = wide_width + space
    else:
        left = -space - neighbour_width
    neighbour = (spec, (left, 0, left + neighbour_width, length))
    return [wide, neighbour] if order == "wide first" else [neighbour, wide]


@pytest.mark.parametrize("order", ["wide first", "neighbour first"])
@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("delta", [-0.01, 0.01])
@pytest.mark.parametrize("spec, required", [(METAL1, 0.22), (METAL3, 0.24)])
def test_space_beside_a_wide_line(tmp_path, capsys, spec, required, delta, side, order):
    boxes = FRONT_END + pair_of_lines(spec, 0.5, 5, required + delta, side, order)
    found, _ = measure(tmp_path, capsys, boxes)
    assert found["spacing_margin_um"] == pytest.approx(delta, abs=0.0015)


@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("delta", [-0.01, 0.01])
@pytest.mark.parametrize("spec, name", [(METAL1, "M1.f"), (METAL2, "M2.f")])
def test_space_beside_a_very_wide_line(tmp_path, capsys, spec, name, delta, side):
    boxes = FRONT_END + pair_of_lines(spec, 12, 12, 0.6 + delta, side, "wide first")
    found, out = measure(tmp_path, capsys, boxes)
    assert found["spacing_margin_um"] == pytest.approx(delta, abs=0.0015)
    assert f"{name} on" in out


def test_short_run_beside_a_very_wide_line_takes_the_narrow_rule(tmp_path, capsys):
    # a 9 um run is short of M1.f, so only M1.e (0.22 um) applies
    boxes = FRONT_END + [(METAL1, (0, 0, 12, 12)), (METAL1, (12.5, 0, 12.7, 9))]
    found, _ = measure(tmp_path, capsys, boxes)
    assert found["spacing_margin_um"] == pytest.approx(0.5 - 0.22, abs=0.0015)


def test_topmetal2_wide_rule(tmp_path, capsys):
    boxes = FRONT_END + pair_of_lines(TOPMETAL2, 6, 60, 4.9, "right", "wide first", neighbour_width=2)
    found, out = measure(tmp_path, capsys, boxes)
    assert found["spacing_margin_um"] == pytest.approx(-0.1, abs=0.0015)
    assert "TM2.bR" in out


@pytest.mark.parametrize("width, margin", [(0.30, 1.0), (0.32, -0.02)])
def test_only_lines_wider_than_the_limit_count(tmp_path, capsys, width, margin):
    boxes = FRONT_END + pair_of_lines(METAL1, width, 5, 0.2, "right", "wide first")
    found, _ = measure(tmp_path, capsys, boxes)
    assert found["spacing_margin_um"] == pytest.approx(margin, abs=0.0015)


@pytest.mark.parametrize("run_length, margin", [(0.5, 1.0), (1.2, -0.02)])
def test_only_runs_above_one_micron_count(tmp_path, capsys, run_length, margin):
    boxes = FRONT_END + [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 2, 0.9, 2 + run_length))]
    found, _ = measure(tmp_path, capsys, boxes)
    assert found["spacing_margin_um"] == pytest.approx(margin, abs=0.0015)


def test_close_short_run_is_left_to_the_minimum_space_rule(tmp_path, capsys):
    # A 0.9 um run at 0.05 um: the kit deck measures the run without corner reach,
    # so only M1.b would flag this pair.
    boxes = FRONT_END + [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.55, 2, 0.75, 2.9))]
    found, out = measure(tmp_path, capsys, boxes)
    assert found["spacing_margin_um"] == pytest.approx(1.0, abs=1e-6)
    assert "none with a neighbour" in out


def test_wide_line_without_neighbour_gives_the_window(tmp_path, capsys):
    # 2 um away, beyond 0.22 um plus the window
    boxes = FRONT_END + [(METAL1, (0, 0, 0.5, 5)), (METAL1, (2.5, 0, 2.7, 5))]
    found, out = measure(tmp_path, capsys, boxes, "--window", "1.5")
    assert found["spacing_margin_um"] == pytest.approx(1.5, abs=1e-6)
    assert "none with a neighbour" in out


@pytest.mark.parametrize("window", [1.0, 2.0])
def test_no_wide_line_gives_the_window(tmp_path, capsys, window):
    boxes = FRONT_END + [(METAL1, (0, 0, 0.2, 5)), (METAL1, (0.4, 0, 0.6, 5))]
    found, out = measure(tmp_path, capsys, boxes, "--window", str(window))
    assert found["spacing_margin_um"] == pytest.approx(window, abs=1e-6)
    assert "does not apply" in out


# bad input

def test_missing_gds_fails(tmp_path, capsys):
    assert run(tmp_path / "absent.gds") != 0
    output = capsys.readouterr()
    assert "no such file" in output.err
    assert figures(output.out) == {}


@pytest.mark.parametrize("content", [bytes(range(256)) * 8, b"", b"not a layout\n"])
def test_garbled_gds_fails(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert run(path) != 0
    output = capsys.readouterr()
    assert "can't be read" in output.err
    assert figures(output.out) == {}


def test_truncated_gds_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "whole.gds", nplus(0, 0, 1, 1) + tie(3, 0, 4, 1))
    data = open(path, "rb").read()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])
    assert run(cut) != 0
    output = capsys.readouterr()
    assert "error" in output.err
    assert figures(output.out) == {}


def test_missing_top_cell_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "case.gds", nplus(0, 0, 1, 1) + tie(3, 0, 4, 1))
    assert run(path, "--top", "cam_row") != 0
    output = capsys.readouterr()
    assert "no cell named cam_row" in output.err
    assert figures(output.out) == {}


def test_several_top_cells_need_a_choice(tmp_path, capsys):
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    path = str(tmp_path / "two.gds")
    layout.write(path)
    assert run(path) != 0
    assert "--top" in capsys.readouterr().err


# command line

def test_command_line(tmp_path):
    path = write_gds(tmp_path / "case.gds", nplus(0, 0, 5, 1) + tie(19, 0, 20, 1))
    result = subprocess.run([sys.executable, "-m", "layout.rules", path, "--top", "top"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["tie_distance_um"] == pytest.approx(19.0, abs=0.005)
    assert found["spacing_margin_um"] == pytest.approx(1.0, abs=1e-6)


def test_command_line_fails_on_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 20)
    result = subprocess.run([sys.executable, "-m", "layout.rules", str(path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert figures(result.stdout) == {}


# the run's netlist

def test_netlist_that_defines_the_cell_passes(tmp_path, capsys):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* extracted\n.subckt top a b\nx1 a b c d sg13_lv_nmos w=1u l=0.13u\n.ends top\n")
    found, _ = measure(tmp_path, capsys, FRONT_END + tie(3, -47, 4, -46), "--netlist", str(netlist))
    assert found["tie_distance_um"] < 20


@pytest.mark.parametrize("text", [None, "* extracted\n.subckt other a b\n.ends other\n"])
def test_netlist_without_the_cell_fails(tmp_path, capsys, text):
    netlist = tmp_path / "netlist.spice"
    if text is not None:
        netlist.write_text(text)
    path = write_gds(tmp_path / "case.gds", FRONT_END)
    assert run(path, "--netlist", str(netlist)) != 0
    output = capsys.readouterr()
    assert "error" in output.err and "=" not in output.out
