"""The model's measurement and parameter-file code, and the model itself on a known RC discharge."""
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model_params
from measure.model_params import ParameterError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TYPICAL = CASES / "cam_model_tt.params"
MODEL = ROOT / "rtl" / "cam_model.sv"
MODEL_BENCH = ROOT / "benches" / "model_bench.sv"

SUPPLY = 1.2
RESISTANCE = 20e3
CAPACITANCE = 50e-15
THRESHOLD = 0.6


def rc_parameters():
    """A row whose compare path is a resistor, RESISTANCE at a full search line, with no keeper or leakage.

    The replica is ten times faster, so the strobe comes first and the flag falls at the row's own crossing."""
    grid_ml = np.linspace(0, SUPPLY, 13)
    grid_sl = np.linspace(0, SUPPLY, 5)
    return {
        "vvdd": SUPPLY, "vth_row": THRESHOLD, "vth_replica": THRESHOLD,
        "sl_delay": 0.0, "sl_ramp": 1e-15, "rsl_delay": 0.0, "rsl_ramp": 1e-15,
        "strobe_delay": 0.0, "strobe_fall": 0.1e-9, "latch_delay": 0.0, "tau_precharge": 0.2e-9,
        "time_step": model_params.TIME_STEP,
        "grid_ml": grid_ml, "grid_sl": grid_sl,
        "c_row": np.full(13, CAPACITANCE), "c_replica": np.full(13, CAPACITANCE / 10),
        "i_rest": np.zeros(13), "i_rest_replica": np.zeros(13),
        "i_path": np.outer(grid_ml / RESISTANCE, grid_sl / SUPPLY),
    }


def run_model(tmp_path, parameter_file):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not on PATH")
    binary = tmp_path / "model_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(MODEL_BENCH)], check=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+cam_model_params={parameter_file}"],
                         capture_output=True, text=True, cwd=tmp_path)
    figures = {}
    for line in run.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return run, figures


# the model in Icarus

def test_rc_discharge_gives_its_known_delay(tmp_path):
    path = tmp_path / "rc.params"
    model_params.write(path, rc_parameters(), ["a known RC discharge"])
    run, figures = run_model(tmp_path, path)
    assert run.returncode == 0, run.stdout + run.stderr
    expected = RESISTANCE * CAPACITANCE * math.log(SUPPLY / THRESHOLD) * 1e9
    assert figures["model_delay_1_ns"] == pytest.approx(expected, rel=0.01)
    assert figures["model_delay_2_ns"] == pytest.approx(expected / 2, rel=0.01)
    assert figures["model_delay_4_ns"] == pytest.approx(expected / 4, rel=0.01)


def test_typical_file_runs(tmp_path):
    run, figures = run_model(tmp_path, TYPICAL)
    assert run.returncode == 0, run.stdout + run.stderr
    assert 0.3 < figures["model_delay_1_ns"] < 3.0
    assert figures["model_delay_16_ns"] <= figures["model_delay_1_ns"] + 1e-3
    assert figures["model_miss_margin_mv"] > 0 and figures["model_match_margin_mv"] > 0


@pytest.mark.parametrize("case", ["missing", "garbled", "cut", "swapped"])
def test_model_refuses_a_bad_file(tmp_path, case):
    text = TYPICAL.read_text()
    path = tmp_path / f"{case}.params"
    if case == "garbled":
        shutil.copy(CASES / "cam_model_garbled.params", path)
    elif case == "cut":
        path.write_text(text[: len(text) // 2])
    elif case == "swapped":
        path.write_text(swap_path_sign(text))
    run, figures = run_model(tmp_path, path)
    assert run.returncode != 0
    assert "ERROR: cam_model:" in run.stdout
    assert "model_delay_1_ns" not in figures


# the parameter file in Python

def swap_path_sign(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("i_path "):
            name, count, *values = line.split()
            line = " ".join([name, count] + [f"{-float(value):.9g}" for value in values])
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_file_round_trip(tmp_path):
    path = tmp_path / "rc.params"
    parameters = rc_parameters()
    model_params.write(path, parameters, ["round trip"])
    back = model_params.read(path)
    assert back["vth_row"] == THRESHOLD
    assert np.allclose(back["i_path"], parameters["i_path"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no such parameter file"):
        model_params.read(tmp_path / "none.params")


def test_garbled_file_fails():
    with pytest.raises(ParameterError, match="unreadable number"):
        model_params.read(CASES / "cam_model_garbled.params")


def test_file_without_a_name_fails(tmp_path):
    path = tmp_path / "short.params"
    path.write_text("\n".join(line for line in TYPICAL.read_text().splitlines() if not line.startswith("c_row")))
    with pytest.raises(ParameterError, match="no c_row"):
        model_params.read(path)


def test_swapped_sign_in_file_fails(tmp_path):
    path = tmp_path / "swapped.params"
    path.write_text(swap_path_sign(TYPICAL.read_text()))
    with pytest.raises(ParameterError, match="swapped sign"):
        model_params.read(path)


# measurement

def triangle(resistance, capacitance, supply=SUPPLY, ramp=8e-9, points=4000):
    """A resistor and a capacitor on a source that runs down and back up: time, voltage, current into the node."""
    time = np.linspace(0, 2 * ramp, points)
    voltage = np.where(time < ramp, supply + 0.05 - (supply + 0.1) * time / ramp,
                       -0.05 + (supply + 0.1) * (time - ramp) / ramp)
    current = voltage / resistance + capacitance * np.gradient(voltage, time)
    return time, voltage, current


def test_sweep_gives_known_current_and_capacitance():
    time, voltage, current = triangle(100e3, 40e-15)
    falling, rising = model_params.ramps(time, voltage, current, 0, time[-1])
    grid = np.linspace(0, SUPPLY, 25)
    sink, capacitance = model_params.static_current_and_capacitance(falling, rising, grid)
    assert np.allclose(sink, grid / 100e3, rtol=0.01, atol=1e-9)
    assert np.allclose(capacitance, 40e-15, rtol=0.01)


def test_path_table_catches_a_swapped_sign():
    grid = np.linspace(0, SUPPLY, 25)
    rest = np.full(25, -1e-6)
    sinks = [rest + share * grid / 20e3 for share in np.linspace(0, 1, 9)]
    table = model_params.path_table(sinks, rest, grid)
    assert table[-1, -1] == pytest.approx(SUPPLY / 20e3)
    with pytest.raises(ParameterError, match="swapped sign"):
        model_params.path_table([-sink for sink in sinks], -rest, grid)


def test_crossing_of_an_rc_discharge():
    time = np.linspace(0, 5e-9, 2001)
    trace = SUPPLY * np.exp(-time / 1e-9)
    found = model_params.crossing(time, trace, THRESHOLD, rising=False)
    assert found == pytest.approx(1e-9 * math.log(SUPPLY / THRESHOLD), rel=0.01)
    with pytest.raises(ParameterError):
        model_params.crossing(time, trace, THRESHOLD, rising=True)


def test_edges_and_time_constant():
    start, duration = model_params.linear_edge(1.2e-9, 1.8e-9)
    assert start == pytest.approx(1.0e-9) and duration == pytest.approx(1.0e-9)
    with pytest.raises(ParameterError):
        model_params.linear_edge(1.8e-9, 1.2e-9)
    tau = 0.3e-9
    t10, t90 = -tau * math.log(0.9), -tau * math.log(0.1)
    assert model_params.rc_time_constant(t10, t90) == pytest.approx(tau, rel=1e-6)
