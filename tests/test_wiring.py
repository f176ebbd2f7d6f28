import os

import pytest

from layout import wiring

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "wiring_row.spice")


def figures(capsys, argv):
    status = wiring.main(argv)
    output = capsys.readouterr()
    return status, dict(line.split(" = ") for line in output.out.splitlines() if " = " in line), output.err


def test_sums_every_capacitor_on_the_net(capsys):
    status, values, _ = figures(capsys, [CASE, "--cell", "row", "--net", "ml", "--net", "wl"])
    assert status == 0
    assert float(values["ml_wiring_fF"]) == pytest.approx(10.5)
    assert float(values["wl_wiring_fF"]) == pytest.approx(2.5)


def test_skew_is_the_worst_pair_over_the_smaller_node(capsys):
    status, values, _ = figures(capsys, [CASE, "--cell", "row", "--pairs", "2"])
    assert status == 0
    assert float(values["storage_skew_pct"]) == pytest.approx(0.1 / 1.1 * 100, abs=1e-3)


def test_other_subcircuits_are_left_out(capsys):
    status, values, _ = figures(capsys, [CASE, "--cell", "other", "--net", "ml"])
    assert status == 0
    assert float(values["ml_wiring_fF"]) == pytest.approx(9.0)


@pytest.mark.parametrize("argv", [["--cell", "nocell", "--net", "ml"], ["--cell", "row", "--net", "nonet"]])
def test_missing_cell_or_net_fails(capsys, argv):
    status, values, error = figures(capsys, [CASE] + argv)
    assert status == 1 and not values and "error" in error


def test_missing_netlist_fails(capsys, tmp_path):
    status, values, error = figures(capsys, [str(tmp_path / "none.spice"), "--cell", "row", "--net", "ml"])
    assert status == 1 and not values and "no such netlist" in error
