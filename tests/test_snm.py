import math
import os
import subprocess
import sys

import numpy as np
import pytest

from benches import gen_hold_snm
from measure import hold_bench
from measure.snm import (SweepError, butterfly_lobes, butterfly_snm, expected_maximum,
                         ncurve_margins, read_sweep, worst_of_n)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


# ideal inverters

def ramp_inverter(x, start, stop, supply=1.0):
    """Piecewise-linear inverter: supply below start, 0 above stop, a straight line between."""
    return supply * np.clip((stop - x) / (stop - start), 0.0, 1.0)


def sweep(step=0.001, supply=1.0):
    return np.round(np.arange(0.0, supply + step / 2, step), 9)


def test_mirrored_ideal_inverters_give_their_square():
    # A transition of width 2d centred on half the supply leaves a square of side
    # supply/2 - d in each lobe: the square sits in the corner, its top-right vertex at
    # (x1, supply), where x1 = supply/2 - d is the start of the transition.
    x = sweep()
    out = ramp_inverter(x, 0.4, 0.6)
    low, high = butterfly_lobes(x, out, out)
    assert low == pytest.approx(0.4, abs=1e-3)
    assert high == pytest.approx(0.4, abs=1e-3)


def test_step_inverters_give_half_the_supply():
    x = sweep()
    out = ramp_inverter(x, 0.499, 0.501)
    assert butterfly_snm(x, out, out) == pytest.approx(0.499, abs=1e-3)


def test_unity_gain_line_has_no_margin():
    x = sweep()
    out = 1.0 - x
    assert abs(butterfly_snm(x, out, out)) < 1e-3


def test_unequal_lobes_give_the_smaller_in_either_order():
    # Curve A switches between 0.18 and 0.86, curve B between 0.14 and 0.82, so one
    # lobe is min(0.18, 1 - 0.82) = 180 mV and the other min(0.14, 1 - 0.86) = 140 mV.
    x = sweep()
    curve_a = ramp_inverter(x, 0.18, 0.86)
    curve_b = ramp_inverter(x, 0.14, 0.82)
    lobes = butterfly_lobes(x, curve_a, curve_b)
    assert sorted(lobes) == pytest.approx([0.140, 0.180], abs=1e-3)
    assert butterfly_snm(x, curve_a, curve_b) == pytest.approx(0.140, abs=1e-3)
    assert butterfly_snm(x, curve_b, curve_a) == pytest.approx(0.140, abs=1e-3)


def test_monostable_pair_has_no_margin():
    # B never pulls below 0.4 V, which is past A's whole transition, so one state cannot hold.
    x = sweep()
    curve_a = ramp_inverter(x, 0.05, 0.35)
    weak = 0.4 + 0.6 * ramp_inverter(x, 0.3, 0.7)
    low, high = sorted(butterfly_lobes(x, curve_a, weak))
    assert low < 1e-3
    assert high == pytest.approx(0.44, abs=1e-3)


def test_rising_curve_is_refused():
    x = sweep()
    with pytest.raises(SweepError, match="rises"):
        butterfly_lobes(x, x, 1.0 - x)


def test_nan_in_curve_is_refused():
    x = sweep()
    out = ramp_inverter(x, 0.4, 0.6)
    out[300] = np.nan
    with pytest.raises(SweepError, match="NaN"):
        butterfly_lobes(x, out, out)


# N-curve

def cubic_current(v, scale=1e-3, zeros=(0.0, 0.4, 1.2)):
    first, second, third = zeros
    return scale * (v - first) * (v - second) * (v - third)


def test_ncurve_of_a_cubic():
    # I = k v (v - 0.4)(v - 1.2), k = 1 mA/V^3. The peak between the first two zeros is
    # where 3 v^2 - 3.2 v + 0.48 = 0, v = 0.18057, I = 40.39 uA.
    v = np.linspace(-0.1, 1.3, 1401)
    svnm, sinm = ncurve_margins(v, cubic_current(v))
    assert svnm == pytest.approx(0.400, abs=1e-3)
    assert sinm == pytest.approx(40.39e-6, abs=0.05e-6)


def test_ncurve_flipped_sign_is_caught():
    v = np.linspace(-0.1, 1.3, 1401)
    with pytest.raises(SweepError, match="sign"):
        ncurve_margins(v, -cubic_current(v))


def test_ncurve_with_two_zeros_is_refused():
    v = np.linspace(-0.1, 1.0, 1101)
    with pytest.raises(SweepError, match="three zeros"):
        ncurve_margins(v, cubic_current(v))


# worst-of-n

def test_expected_maximum_of_40_and_256():
    assert expected_maximum(40) == pytest.approx(2.1608, abs=0.01)
    assert expected_maximum(256) == pytest.approx(2.8269, abs=0.01)
    assert expected_maximum(1) == pytest.approx(0.0, abs=1e-6)
    assert expected_maximum(2) == pytest.approx(1.0 / math.sqrt(math.pi), abs=1e-4)


def test_worst_of_n_subtracts_sigma():
    assert worst_of_n(150.0, 15.0, 40) == pytest.approx(150.0 - 2.1608 * 15.0, abs=0.2)
    assert worst_of_n(150.0, 15.0, 256) < worst_of_n(150.0, 15.0, 40)


def test_numpy_gets_one_blas_thread():
    environment = {key: value for key, value in os.environ.items() if key != "OPENBLAS_NUM_THREADS"}
    script = "import os, measure.snm; print(os.environ['OPENBLAS_NUM_THREADS'])"
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.stdout.strip() == "1", result.stderr


# sweep files

def write_sweep(path, header, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def good_files(folder, mode):
    x = sweep(step=0.01)
    out = ramp_inverter(x, 0.4, 0.6)
    write_sweep(os.path.join(folder, f"{mode}_butterfly.txt"),
                ["v-sweep", "v(sweep)", "v(outa)", "v(outb)"], [x, x, out, out])
    v = np.linspace(-0.1, 1.3, 141)
    write_sweep(os.path.join(folder, f"{mode}_ncurve.txt"),
                ["v-sweep", "v(nq)", "inject"], [v, v, cubic_current(v)])


def run_post(mode, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.snm_post", mode], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    good_files(tmp_path, "hold")
    result = run_post("hold", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["hold_snm_mv"]) == pytest.approx(400, abs=2)
    assert float(figures["hold_svnm_mv"]) == pytest.approx(400, abs=2)
    assert float(figures["hold_sinm_ua"]) == pytest.approx(40.39, abs=0.5)


def test_post_fails_on_missing_sweep(tmp_path):
    result = run_post("read", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert result.stdout == ""


def test_post_fails_on_garbled_sweep(tmp_path):
    good_files(tmp_path, "read")
    with open(os.path.join(CASES, "garbled_butterfly.txt")) as source:
        text = source.read()
    (tmp_path / "read_butterfly.txt").write_text(text)
    result = run_post("read", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert result.stdout == ""


def test_short_sweep_is_refused():
    with pytest.raises(SweepError, match="only 3 points"):
        read_sweep(os.path.join(CASES, "short_ncurve.txt"), ["v(nq)", "inject"])


def test_non_monotonic_sweep_is_refused(tmp_path):
    x = sweep(step=0.01)
    x[50], x[51] = x[51], x[50]
    path = tmp_path / "swapped.txt"
    write_sweep(path, ["v-sweep", "v(nq)", "inject"], [x, x, x])
    with pytest.raises(SweepError, match="strictly increasing"):
        read_sweep(str(path), ["v(nq)", "inject"])


def test_nan_in_file_is_refused(tmp_path):
    x = sweep(step=0.01)
    y = x.copy()
    y[10] = np.nan
    path = tmp_path / "nan.txt"
    write_sweep(path, ["v-sweep", "v(nq)", "inject"], [x, x, y])
    with pytest.raises(SweepError, match="NaN"):
        read_sweep(str(path), ["v(nq)", "inject"])


def test_missing_column_is_refused(tmp_path):
    good_files(tmp_path, "hold")
    with pytest.raises(SweepError, match="not in header"):
        read_sweep(str(tmp_path / "hold_ncurve.txt"), ["v(q)", "inject"])


def test_post_refuses_unknown_mode(tmp_path):
    result = run_post("write", tmp_path)
    assert result.returncode != 0


# hold bench


def write_raw(path, point):
    lines = ["Title: test", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(point)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(point)]
    lines.append("Values:")
    for index, value in enumerate(point.values()):
        lines.append(f"{' 0' if index == 0 else ''}\t{value:.15e}")
    path.write_text("\n".join(lines) + "\n")


def retention_point(vvss=0.3, supply=1.2):
    point = {"v(vdda)": supply, "v(vvss)": vvss, "i(vdda)": -2.1e-9}
    for word in range(gen_hold_snm.ROWS):
        for bit in range(gen_hold_snm.BITS):
            high, low = gen_hold_snm.storage_nodes(word, bit)
            point[f"v({high})"] = supply
            point[f"v({low})"] = vvss
    return point


def test_raw_file_round_trip(tmp_path):
    point = retention_point()
    write_raw(tmp_path / "retention.raw", point)
    assert hold_bench.read_raw(tmp_path / "retention.raw") == pytest.approx(point)


def test_garbled_raw_file_is_refused():
    with pytest.raises(hold_bench.BenchError, match="not a number"):
        hold_bench.read_raw(os.path.join(CASES, "garbled_retention.txt"))


def test_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(hold_bench.BenchError, match="missing"):
        hold_bench.read_raw(tmp_path / "retention.raw")


def test_held_pattern_passes():
    vvss, supply, array_ua, least_mv, weak = hold_bench.retention_figures(retention_point())
    assert (vvss, supply) == (0.3, 1.2)
    assert array_ua == pytest.approx(2.1e-3)
    assert least_mv == pytest.approx(900)
    assert weak == []


def test_flipped_and_metastable_cells_are_caught():
    # Cell 3,5 flipped, cell 7,1 at the metastable point: both are under half the cell supply.
    point = retention_point()
    high, low = gen_hold_snm.storage_nodes(3, 5)
    point[f"v({high})"], point[f"v({low})"] = 0.3, 1.2
    high, low = gen_hold_snm.storage_nodes(7, 1)
    point[f"v({high})"] = point[f"v({low})"] = 0.55
    vvss, supply, array_ua, least_mv, weak = hold_bench.retention_figures(point)
    assert weak == ["xc3_5", "xc7_1"]
    assert least_mv == pytest.approx(-900)


def test_missing_node_is_refused():
    point = retention_point()
    del point["v(xc0_0.q)"]
    with pytest.raises(hold_bench.BenchError, match="xc0_0.q"):
        hold_bench.retention_figures(point)


def test_array_includes_are_current():
    gen_hold_snm.check_pattern()
    for name, text in gen_hold_snm.files().items():
        with open(os.path.join(ROOT, "benches", name)) as handle:
            assert handle.read() == text, f"benches/{name} is stale, run benches/gen_hold_snm.py"
        assert text.splitlines()[0] == gen_hold_snm.MARK


def test_array_sets_every_cell_and_the_footer():
    text = gen_hold_snm.files()["hold_snm_array.inc"]
    nodesets = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert len(nodesets) == 1 + gen_hold_snm.ROWS * gen_hold_snm.BITS + len(gen_hold_snm.FOOTER_GUESS)
    assert ".nodeset v(xc0_0.qb)=0.3" in nodesets
    assert ".nodeset v(xc0_1.q)=0.3" in nodesets
    assert ".nodeset v(xfooter.bias1)=0.03" in nodesets

    # word 0 holds 0x5555: bit 0 stores 1, bit 1 stores 0
    assert "xc0_0 bl0 blb0 wl0 ml0 sl0 slb0 vdda vvss 0 hold_cell_1" in text
    assert "xc0_1 bl1 blb1 wl0 ml0 sl1 slb1 vdda vvss 0 hold_cell_0" in text
    assert "xc16_0 vdda vdda wl16 ml16 sl0 slb0 vdda vvss 0 hold_cell_1" in text

    saved = " ".join(line for line in text.splitlines() if line.startswith(".save")).split()
    for word in range(gen_hold_snm.ROWS):
        for bit in range(gen_hold_snm.BITS):
            for node in gen_hold_snm.storage_nodes(word, bit):
                assert f"v({node})" in saved
    assert {"v(vvss)", "v(vdda)", "i(vdda)"} <= set(saved)


def test_cells_name_each_half_by_its_own_q():
    with open(os.path.join(ROOT, "spice", "cam_cell.sp")) as handle:
        lines = gen_hold_snm.retention_cells(handle.read())
    one = lines[lines.index(".subckt hold_cell_1 bl blb wl ml sl slb vdd vvss vss") + 1:][:2]
    zero = lines[lines.index(".subckt hold_cell_0 bl blb wl ml sl slb vdd vvss vss") + 1:][:2]
    assert one == ["xtrue q qb bl wl ml slb vdd vvss vss hold_half_high",
                   "xcomp qb q blb wl ml sl vdd vvss vss hold_half_low"]
    assert zero == ["xtrue q qb bl wl ml slb vdd vvss vss hold_half_low",
                    "xcomp qb q blb wl ml sl vdd vvss vss hold_half_high"]


def hold_cells():
    with open(os.path.join(CASES, "hold_cells.spice")) as handle:
        return handle.read()


def subcircuit_lines(lines, name):
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = lines.index(f".ends {name}")
    return lines[start + 1:end]


def test_retention_halves_leave_out_what_carries_no_current():
    lines = hold_bench.retention_halves(hold_cells())
    high = subcircuit_lines(lines, "hold_half_high")
    low = subcircuit_lines(lines, "hold_half_low")
    assert lines[0] == ".subckt hold_half_high q qb bl wl ml sl vdd vvss vss"

    # latch and access in both, the data device with q high alone, the search device in neither
    kept = ["xpu q qb vdd vdd sg13_lv_pmos w=0.15u l=0.20u",
            "xpd q qb vvss vss sg13_lv_nmos w=0.50u l=0.13u",
            "xax bl wl q vss sg13_lv_nmos w=0.15u l=0.13u"]
    assert high[:4] == kept + ["xcd ml q mid vss sg13_lv_nmos w=0.30u l=0.13u"]
    assert low[:3] == kept
    assert [line.split()[0] for line in high[4:]] == ["cxcs"]
    assert [line.split()[0] for line in low[3:]] == ["cxcd", "cxcs"]

    # each one left out keeps its place in the draws
    for line in high[4:] + low[3:]:
        assert line.startswith(f"{line.split()[0]} vss vss {{1e-18 + 0 * (")
        assert line.count("agauss(") == hold_bench.DRAWS_PER_MOS


def test_retention_halves_join_continuation_lines():
    text = hold_cells().replace("xcs mid sl vss vss sg13_lv_nmos w=0.30u l=0.13u",
                                "xcs mid sl vss vss sg13_lv_nmos\n+ w=0.30u l=0.13u")
    low = subcircuit_lines(hold_bench.retention_halves(text), "hold_half_low")
    assert [line.split()[0] for line in low] == ["xpu", "xpd", "xax", "cxcd", "cxcs"]


def test_retention_halves_refuse_what_they_cannot_judge():
    with pytest.raises(hold_bench.BenchError, match="0 definitions of cam_half"):
        hold_bench.retention_halves(hold_cells().replace("cam_half", "cam_halb"))
    with pytest.raises(hold_bench.BenchError, match="2 definitions of cam_half"):
        hold_bench.retention_halves(hold_cells() * 2)
    with pytest.raises(hold_bench.BenchError, match="no .ends"):
        hold_bench.retention_halves(hold_cells().replace(".ends", "*"))
    with pytest.raises(hold_bench.BenchError, match="8 terminals"):
        hold_bench.retention_halves(hold_cells().replace("cam_half q qb", "cam_half q"))
    with pytest.raises(hold_bench.BenchError, match="cml is on ml or sl and is not a kit transistor"):
        hold_bench.retention_halves(hold_cells().replace("xcd ml", "cml ml mid 1f\nxcd ml"))


def test_array_deck_includes_the_run_files(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(hold_cells())
    lines = hold_bench.array_deck("/run/header.spice", str(netlist)).splitlines()
    assert lines[1:3] == [".include /run/header.spice", f".include {netlist}"]
    assert lines[3] == ".subckt hold_half_high q qb bl wl ml sl vdd vvss vss"
    assert f".include {ROOT}/benches/hold_snm_ties.inc" in lines
    assert f".include {ROOT}/benches/hold_snm_array.inc" in lines
    assert lines.index(f".include {ROOT}/benches/hold_snm_ties.inc") < lines.index("xfooter wake vvss 0 footer")


def test_array_deck_fails_without_its_files(tmp_path, monkeypatch):
    with pytest.raises(hold_bench.BenchError, match="cells.spice"):
        hold_bench.array_deck("/run/header.spice", str(tmp_path / "cells.spice"))

    netlist = tmp_path / "cells.spice"
    netlist.write_text(hold_cells())
    deck = tmp_path / "hold_snm.sp"
    deck.write_text("hold_snm\n.include hold_snm_ties.inc\n.end\n")
    monkeypatch.setattr(hold_bench, "ARRAY_DECK", deck)
    with pytest.raises(hold_bench.BenchError, match="no such file, run make benches"):
        hold_bench.array_deck("/run/header.spice", str(netlist))


def test_halves_seed_goes_ahead_of_the_header():
    lines = hold_bench.halves_deck("/run/header.spice", "/run/cells.spice", "7", 0.3, 1.2).splitlines()
    assert lines[1] == f".option seed={7 + hold_bench.SEED_OFFSET}"
    assert lines[2] == ".include /run/header.spice"
    assert "dc vsweep 0.25 1.25 0.025" in lines
    nominal = hold_bench.halves_deck("/run/header.spice", "/run/cells.spice", "", 0.3, 1.2)
    assert "seed" not in nominal


def run_bench(folder, path):
    (folder / "header.spice").write_text("* models\n")
    (folder / "cells.spice").write_text(hold_cells())
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PATH=path,
                       SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_SEED="1")
    return subprocess.run([sys.executable, "-m", "measure.hold_bench"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_bench_fails_when_ngspice_fails(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt: cam_half'\nexit 1\n")
    fake.chmod(0o755)
    result = run_bench(tmp_path, f"{tools}:{os.environ['PATH']}")
    assert result.returncode != 0
    assert "ngspice failed: Error: unknown subckt: cam_half" in result.stdout
    assert "hold_snm_mv" not in result.stdout
    assert (tmp_path / "retention.sp").is_file()


def test_bench_fails_without_its_run_folder():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "measure.hold_bench"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
