"""The model bench: the model's parameters from block runs at the corner, the model in Icarus, the row on transistors.

Three ngspice runs share the corner's models and the extracted row: quasi-static sweeps of both matchlines, one
search that misses in every bit for the edges and delays, and the row_search deck itself for the transistors'
single-bit-miss delay. Nothing is kept between runs.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.gen_row_benches import BITS, REPLICA, WORD, fixture, stored_state
from measure import model_params
from measure.function_post import MeasureError, read_waves, signal
from measure.hold_bench import BenchError, bench_deck, simulate
from measure.model_params import ParameterError

ROOT = Path(__file__).resolve().parent.parent
ROW_SEARCH = ROOT / "benches" / "row_search.sp"
MODEL = ROOT / "rtl" / "cam_model.sv"
MODEL_BENCH = ROOT / "benches" / "model_bench.sv"
MISS_BIT = 12
ML_POINTS = 25
SL_POINTS = 9
RAMP_NS = 8.0
HOLD_NS = 1.0
OVERSHOOT = 0.05
TIMING_STOP = 136.0
MASKS = {2: 0x1008, 4: 0x1089}  # as in benches/model_bench.sv, every one holding the bit of row_search


def kit_cells():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    path = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    return path


def measures(text, names, source):
    """Values of .meas lines, which ngspice prints as 'name = value'."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not match:
            raise BenchError(f"{source}: no value for {name}")
        found[name] = float(match.group(1))
    return found


# decks

def sweep_deck(header, netlist, supply):
    """Both matchlines held by sources on slow triangles, with the missing bit's search line stepped between them."""
    lines = ["model sweep: matchline current and capacitance of the row and the replica",
             f".include {header}", f".include {netlist}", "",
             "vdd vdd 0 {vdd}", "vss vss 0 0",
             "xhead sleep vdd vvdd vss header", "vsleep sleep 0 0",
             "xfoot wake vvss vss footer", "vwake wake 0 {vdd}", ""]

    key = WORD ^ (1 << MISS_BIT)
    columns = ["vdd"] * (2 * BITS)
    true_lines, bar_lines = [], []
    for bit in range(BITS):
        high = (key >> bit) & 1
        true_lines.append("vvdd" if high else "vss")
        bar_lines.append("vss" if high else "vvdd")
    if (key >> MISS_BIT) & 1:
        true_lines[MISS_BIT] = "slstep"
    else:
        bar_lines[MISS_BIT] = "slstep"
    lines += ["* the row: a search in every column but the missing bit, whose search line is stepped",
              "* The strobe is held high, so the flag shows the clocked sense stage's own trip point.",
              "xrow " + " ".join(columns + true_lines + bar_lines),
              "+ vss vvdd vvdd vss match ml vdd vvdd vvss vss cam_row", ""]
    replica_lines = ["vss"] * (BITS - 1) + ["rsl"]
    lines += ["* the replica with its strobe block, the search pulse low so that rsl stays low",
              "xreplica " + " ".join(["vdd"] * (2 * BITS) + replica_lines + replica_lines),
              "+ vss vvdd vss vss rmatch rml vdd vvdd vvss vss cam_row",
              "xstrobe vss vss rsl rml strobe vvdd vss ml_strobe", ""]

    period = HOLD_NS + 2 * RAMP_NS
    high, low = supply + OVERSHOOT, -OVERSHOOT
    step, line = ["0 0"], ["0 {:.6g}".format(high)]
    for level in range(SL_POINTS):
        start = level * period
        share = level / (SL_POINTS - 1)
        if level:
            step.append(f"{start:.6g}n {{vdd*{(level - 1) / (SL_POINTS - 1):.6g}}} "
                        f"{start + 0.1:.6g}n {{vdd*{share:.6g}}}")
        line.append(f"{start + HOLD_NS:.6g}n {high:.6g} {start + HOLD_NS + RAMP_NS:.6g}n {low:.6g} "
                    f"{start + period:.6g}n {high:.6g}")
    triangle = "pwl(" + " ".join(line) + ")"
    lines += ["* sources: one triangle a search-line level, the same on both matchlines",
              "vslstep slstep 0 pwl(" + " ".join(step) + ")",
              f"vml ml 0 {triangle}", f"vrml rml 0 {triangle}", ""]
    lines += stored_state("xrow", WORD) + stored_state("xreplica", REPLICA)
    stop = SL_POINTS * period
    lines += ["", f".tran 0.02n {stop:.6g}n 0 0.05n", "", ".control", "run",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.waves v(ml) i(vml) v(rml) i(vrml) v(match) v(xstrobe.rmiss) v(slstep) v(vvdd)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def timing_deck(header, netlist, cells, vth_replica):
    """Searches that miss in 16, 2 and 4 bits, each after an exact one.

    The first gives the edges, the strobe and latch delays and the precharge, and all three give the transistors'
    delay against the number of mismatching bits."""
    keys = [(0.0, WORD), (21.0, ~WORD & 0xFFFF), (41.0, WORD), (61.0, WORD ^ MASKS[2]), (81.0, WORD),
            (101.0, WORD ^ MASKS[4])]
    lines = ["model timing: searches that miss in 16, 2 and 4 bits",
             f".include {header}", f".include {netlist}", f".include {cells}", ""]
    lines += fixture(keys, searches={1, 2, 3, 4, 5, 6}, stop=TIMING_STOP)
    rising = f"slb{MISS_BIT}" if (WORD >> MISS_BIT) & 1 else f"sl{MISS_BIT}"
    lines += ["", f".tran 0.02n {TIMING_STOP:g}n 0 0.05n", "",
              ".meas tran srch_rise when v(srch)={vdd/2} rise=1 td=35n",
              ".meas tran srch_fall when v(srch)={vdd/2} fall=1 td=45n",
              f".meas tran sl_20 when v({rising})={{0.2*vdd}} rise=1 td=35n",
              f".meas tran sl_80 when v({rising})={{0.8*vdd}} rise=1 td=35n",
              ".meas tran rsl_20 when v(rsl)={0.2*vdd} rise=1 td=35n",
              ".meas tran rsl_80 when v(rsl)={0.8*vdd} rise=1 td=35n",
              f".meas tran replica_cross when v(rml)={vth_replica:.6g} fall=1 td=35n",
              ".meas tran strobe_rise when v(strobe)={vdd/2} rise=1 td=35n",
              ".meas tran strobe_drop when v(strobe)={vdd/2} fall=1 td=45n",
              ".meas tran flag_fall when v(match)={vdd/2} fall=1 td=35n",
              ".meas tran flag_exact find v(match) at=39n",
              ".meas tran ml_10 when v(ml)={0.1*vdd} rise=1 td=50n",
              ".meas tran ml_90 when v(ml)={0.9*vdd} rise=1 td=50n",
              ".meas tran vvdd_search find v(vvdd) at=39.9n"]
    for count, start in ((16, 35), (2, 75), (4, 115)):
        lines += [f".meas tran line_{count} when v({rising})={{vdd/2}} rise=1 td={start}n",
                  f".meas tran fall_{count} when v(match)={{vdd/2}} fall=1 td={start}n",
                  f".meas tran exact_{count} find v(match) at={start - 1}n"]
    lines += [".end", ""]
    return "\n".join(lines)


def row_search_deck(header, netlist, cells):
    """benches/row_search.sp with the run's models and cells in place of its own includes of spice/."""
    return bench_deck(ROW_SEARCH, [f".include {header}", f".include {netlist}", f".include {cells}"],
                      leave_out=r"\.\./spice/")


# parameters

def line_sweep(waves, line, source, start, end, grid):
    """Current sunk by a matchline and its capacitance over one triangle. Into the line flows minus the current
    through its source."""
    falling, rising = model_params.ramps(waves["time"], signal(waves, f"v({line})"), -signal(waves, f"i({source})"),
                                         start, end)
    return model_params.static_current_and_capacitance(falling, rising, grid)


def trip_point(waves, line, output, rising, start, supply):
    """Matchline voltage at which a sense output crosses half the supply, the mean of the triangle's two ramps."""
    time, voltage, trace = waves["time"], signal(waves, f"v({line})"), signal(waves, f"v({output})")
    first = model_params.crossing(time, trace, supply / 2, rising=rising, after=start)
    second = model_params.crossing(time, trace, supply / 2, rising=not rising, after=first)
    return 0.5 * (np.interp(first, time, voltage) + np.interp(second, time, voltage))


def sweep_parameters(waves, supply):
    period = (HOLD_NS + 2 * RAMP_NS) * 1e-9
    grid_ml = np.linspace(0.0, supply, ML_POINTS)
    grid_sl = np.linspace(0.0, supply, SL_POINTS)
    found = {"grid_ml": grid_ml, "grid_sl": grid_sl}

    sinks = []
    for level in range(SL_POINTS):
        start, end = level * period + HOLD_NS * 1e-9, (level + 1) * period
        sink, capacitance = line_sweep(waves, "ml", "vml", start, end, grid_ml)
        sinks.append(sink)
        if level == 0:
            found["i_rest"], found["c_row"] = sink, capacitance
            found["i_rest_replica"], found["c_replica"] = line_sweep(waves, "rml", "vrml", start, end, grid_ml)

            # The row's flag falls as its matchline falls, and the replica's sense output rises.
            found["vth_row"] = trip_point(waves, "ml", "match", False, start, supply)
            found["vth_replica"] = trip_point(waves, "rml", "xstrobe.rmiss", True, start, supply)
    found["i_path"] = model_params.path_table(sinks, found["i_rest"], grid_ml)
    return found


def timing_parameters(values):
    origin = values["srch_rise"]
    sl_start, sl_ramp = model_params.linear_edge(values["sl_20"], values["sl_80"])
    rsl_start, rsl_ramp = model_params.linear_edge(values["rsl_20"], values["rsl_80"])
    found = {
        "vvdd": values["vvdd_search"],
        "sl_delay": sl_start - origin, "sl_ramp": sl_ramp,
        "rsl_delay": rsl_start - origin, "rsl_ramp": rsl_ramp,
        "strobe_delay": values["strobe_rise"] - values["replica_cross"],
        "strobe_fall": values["strobe_drop"] - values["srch_fall"],
        "latch_delay": values["flag_fall"] - values["strobe_rise"],
        "tau_precharge": model_params.rc_time_constant(values["ml_10"], values["ml_90"]),
    }
    for name in ("sl_delay", "rsl_delay", "strobe_delay", "strobe_fall", "latch_delay"):
        if found[name] < 0:
            raise ParameterError(f"{name} came out negative ({found[name] * 1e12:.1f} ps)")
    for name in ("flag_exact", "exact_2", "exact_4"):
        if values[name] < values["vvdd_search"] / 2:
            raise ParameterError("an exact search in the timing run did not raise the flag")
    return found


# the model in Icarus

def run_model(folder, parameter_file):
    for source in (MODEL, MODEL_BENCH):
        if not source.is_file():
            raise BenchError(f"{source}: no such file")
    binary = folder / "model_bench.vvp"
    log = folder / "model.log"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(MODEL_BENCH)],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError("iverilog failed: " + (compile_run.stderr.strip().splitlines() or ["no output"])[0])
    run = subprocess.run(["vvp", "-n", str(binary), f"+cam_model_params={parameter_file}"],
                         capture_output=True, text=True, cwd=folder)
    log.write_text(run.stdout + run.stderr)
    errors = [line for line in run.stdout.splitlines() if line.startswith("ERROR")]
    if run.returncode != 0 or errors:
        raise BenchError(f"{log}: the model failed: " + (errors[0] if errors else f"exit status {run.returncode}"))
    names = ["model_delay_1_ns", "model_delay_2_ns", "model_delay_4_ns", "model_delay_16_ns", "model_exact_ns",
             "model_strobe_ns", "model_match_margin_mv", "model_miss_margin_mv"]
    return measures(run.stdout, names, log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / "run"))
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run's models and cells")
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(supply):
        raise BenchError("SIGNOFF_VDD is not set")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    cells = kit_cells()

    # block runs for the parameters
    simulate(folder, "sweep", sweep_deck(header, netlist, supply))
    parameters = sweep_parameters(read_waves(folder / "sweep.waves"), supply)
    names = ["srch_rise", "srch_fall", "sl_20", "sl_80", "rsl_20", "rsl_80", "replica_cross", "strobe_rise",
             "strobe_drop", "flag_fall", "flag_exact", "ml_10", "ml_90", "vvdd_search"]
    names += [f"{kind}_{count}" for count in (16, 2, 4) for kind in ("line", "fall", "exact")]
    text = simulate(folder, "timing", timing_deck(header, netlist, cells, parameters["vth_replica"]))
    timing = measures(text, names, folder / "timing.log")
    parameters.update(timing_parameters(timing))
    parameters["time_step"] = model_params.TIME_STEP
    parameter_file = folder / "cam_model.params"
    model_params.write(parameter_file, parameters,
                       [f"cam_model parameters at corner {corner}, written by measure/model_bench.py"])
    model_params.read(parameter_file)

    # the model, then the same row on transistors
    model = run_model(folder, parameter_file)
    text = simulate(folder, "row_search", row_search_deck(header, netlist, cells))
    transistors = measures(text, ["sbm_delay_ns"], folder / "row_search.log")["sbm_delay_ns"]
    if not transistors > 0:
        raise BenchError(f"row_search gave no single-bit-miss delay ({transistors})")

    model_delay = model["model_delay_1_ns"]
    print(f"sbm_delay_ns = {transistors:.6g}")
    for count in (2, 4, 16):
        print(f"transistor_delay_{count}_ns = {1e9 * (timing[f'fall_{count}'] - timing[f'line_{count}']):.6g}")
    for name, value in model.items():
        print(f"{name} = {value:.6g}")
    print(f"delay_error_pct = {100 * abs(model_delay - transistors) / transistors:.4g}")
    middle = len(parameters["grid_ml"]) // 2
    print(f"c_row_ff = {1e15 * float(np.mean(parameters['c_row'])):.4g}")
    print(f"c_replica_ff = {1e15 * float(np.mean(parameters['c_replica'])):.4g}")
    print(f"path_ua = {1e6 * float(parameters['i_path'][-1, -1]):.4g}")
    print(f"path_half_ua = {1e6 * float(parameters['i_path'][middle, -1]):.4g}")
    print(f"keeper_ua = {-1e6 * float(np.interp(parameters['vth_row'], parameters['grid_ml'], parameters['i_rest'])):.4g}")
    print(f"vth_row_v = {parameters['vth_row']:.4g}")
    print(f"vth_replica_v = {parameters['vth_replica']:.4g}")
    print(f"strobe_delay_ps = {1e12 * parameters['strobe_delay']:.4g}")
    print(f"latch_delay_ps = {1e12 * parameters['latch_delay']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ParameterError, MeasureError) as error:
        print(f"ERROR: {error}")
        sys.exit(1)
