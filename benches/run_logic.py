#!/usr/bin/env python3
"""Icarus runs of the sequencer, cam_ctrl, with the kit cells' timing written by OpenSTA."""

import argparse
import fnmatch
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "cam_ctrl.sv"
MODEL = ROOT / "rtl" / "cam_model.sv"
MODEL_PARAMS = ROOT / "tests" / "cases" / "cam_model_tt.params"
CONSTRAINTS = ROOT / "flow" / "cam_ctrl.sdc"
TOP = "cam_ctrl"
TOOLS = ("yosys", "sta", "iverilog", "vvp")

# Liberty file, and the value Icarus takes from OpenSTA's (min::max) pairs
CORNERS = {
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "min"),
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "max"),
}

# The precharge delay is shortest at the fast corner. The input latches close latest after the rising edge
# at the slow corner, where the host's 1 ns hold is tightest. The reset has the least time to act at slow.
MODES = {
    "bench": {"source": ROOT / "benches" / "logic_bench.sv", "top": "logic_bench", "figure": "failures",
              "corners": ("fast", "slow"), "model": True},
    "reset": {"source": ROOT / "benches" / "logic_reset.sv", "top": "logic_reset", "figure": "unknown_outputs",
              "corners": ("slow",), "model": False},
}

TIMING_CHECK_WARNING = "warning: Timing checks are not supported"

# internal nets that logic_bench reaches by name
PROBED_NETS = ("stretch",)


class RunError(Exception):
    """A tool is missing, a step failed, or an output can't be read."""


def run(command, log):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{command[0]} can't run: {error}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    return done.returncode, text


def kit_files():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RunError("PDK_ROOT is not set")
    cells = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    files = {
        "typ": cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
        "verilog": cells / "verilog" / "sg13g2_stdcell.v",
        "udp": cells / "verilog" / "sg13g2_udp.v",
    }
    files.update({corner: cells / "lib" / liberty for corner, (liberty, _) in CORNERS.items()})
    for path in files.values():
        if not path.is_file():
            raise RunError(f"missing kit file {path}")
    return files


# netlist

def plain_names(text):
    """Escaped identifiers such as \\g_addr[0].u_inv become g_addr_0__u_inv.

    Icarus's SDF reader splits every instance name at its dots, so it can't find a cell whose name holds one."""
    taken = set(re.findall(r"(?<![\\\w$])[A-Za-z_]\w*", text))
    renamed = {}
    for escaped in sorted(set(re.findall(r"\\(\S+)\s", text))):
        plain = re.sub(r"\W", "_", escaped)
        if plain in taken or plain in renamed.values():
            raise RunError(f"renaming {escaped} to {plain} would merge two names")
        renamed[escaped] = plain
    return re.sub(r"\\(\S+)(?=\s)", lambda match: renamed[match[1]], text)


def instances(text):
    """{instance: (cell type, {pin: net})} of a netlist written by Yosys."""
    found = {}
    for kind, name, body in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", text, re.M | re.S):
        if kind in ("module", "input", "output", "wire", "inout"):
            continue
        found[name] = (kind, dict(re.findall(r"\.(\w+)\(\s*([^()]*?)\s*\)", body)))
    return found


def outputs(text):
    return re.findall(r"^\s*output\s+(?:\[[^\]]*\]\s*)?(\w+)\s*;", text, re.M)


def wires(text):
    return set(re.findall(r"^\s*(?:wire|input|output)\s+(?:\[[^\]]*\]\s*)?(\w+)\s*;", text, re.M))


def write_netlist(files, out):
    raw = out / "cam_ctrl_yosys.v"
    script = "; ".join([
        f"read_liberty -lib {files['typ']}",
        f"read_slang {SOURCE}",
        f"hierarchy -check -top {TOP}",
        "opt_clean",
        "check -assert",
        f"write_verilog -noattr -noexpr {raw}",
    ])
    code, text = run(["yosys", "-q", "-p", script], out / "yosys.log")
    if code != 0 or not raw.is_file():
        raise RunError(f"yosys failed on {SOURCE.name}:\n{text}")
    netlist = plain_names(raw.read_text())
    cells = instances(netlist)
    strangers = sorted({kind for kind, _ in cells.values() if not kind.startswith("sg13g2_")})
    if not cells or strangers:
        raise RunError(f"the netlist holds cells that are not the kit's: {strangers or 'none at all'}")
    lost = [net for net in PROBED_NETS if net not in wires(netlist)]
    if lost:
        raise RunError(f"the netlist has no net {', '.join(lost)}, which logic_bench reaches by name")
    path = out / "cam_ctrl_netlist.v"
    path.write_text(netlist)
    return path, cells, outputs(netlist)


def kit_cells(files, kinds, out):
    """The kit's Verilog models of the cells in use.

    Icarus stops at the edge-sensitive ifnone paths of some kit cells that cam_ctrl does not use (a21o, mux2,
    xor2 and others), so only the cells in the netlist are compiled."""
    text = files["verilog"].read_text()
    parts = ["`timescale 1ns/1ps"]
    for kind in sorted(kinds):
        model = re.search(rf"^module {kind}\b.*?^endmodule", text, re.M | re.S)
        if not model:
            raise RunError(f"no Verilog model of {kind} in {files['verilog']}")
        parts += ["`celldefine", model[0], "`endcelldefine"]
    path = out / "kit_cells.v"
    path.write_text("\n".join(parts) + "\n")
    return path


# SDF

def output_loads(text, ports):
    """The SDC's set_load lines as (load in pF, port pattern), once every output is shown to get exactly one.

    The SDF then carries the delays of the loaded outputs that the flow times."""
    loads = []
    for line in text.splitlines():
        if not re.match(r"\s*set_load\b", line):
            continue
        found = re.fullmatch(r"\s*set_load\s+(\d+(?:\.\d*)?)\s+\[get_ports\s+([\w*]+)\]\s*", line)
        if not found:
            raise RunError(f"unreadable load in {CONSTRAINTS.name}: {line.strip()}")
        loads.append((float(found[1]), found[2]))
    if not loads:
        raise RunError(f"no set_load line in {CONSTRAINTS.name}")
    for port in ports:
        matched = [pattern for _, pattern in loads if fnmatch.fnmatchcase(port, pattern)]
        if len(matched) != 1:
            raise RunError(f"output {port} matches {len(matched)} set_load lines in {CONSTRAINTS.name}, not one")
    for _, pattern in loads:
        if not any(fnmatch.fnmatchcase(port, pattern) for port in ports):
            raise RunError(f"set_load on {pattern} in {CONSTRAINTS.name} matches no output")
    return loads


def sdf_tree(text):
    tokens = re.findall(r'\(|\)|"[^"]*"|[^\s()"]+', text)
    stack = [[]]
    for token in tokens:
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) < 2:
                raise RunError("unbalanced parentheses in the SDF")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(token)
    if len(stack) != 1 or len(stack[0]) != 1 or not isinstance(stack[0][0], list):
        raise RunError("the SDF is not one DELAYFILE")
    return stack[0][0]


def sdf_text(tree, depth=0):
    indent = " " * depth
    if not any(isinstance(part, list) and any(isinstance(inner, list) for inner in part) for part in tree):
        return indent + flat(tree)
    words = " ".join(part for part in tree if isinstance(part, str))
    inner = [sdf_text(part, depth + 1) for part in tree if isinstance(part, list)]
    return "\n".join([indent + "(" + words] + inner + [indent + ")"])


def flat(tree):
    return "(" + " ".join(part if isinstance(part, str) else flat(part) for part in tree) + ")"


def head(part):
    return part[0] if isinstance(part, list) and part and isinstance(part[0], str) else None


def zero_delay(entry):
    values = []
    for part in (part for part in entry if isinstance(part, list)):
        if not all(isinstance(atom, str) for atom in part):
            raise RunError(f"unreadable delay in {flat(entry)}")
        values += [value for atom in part for value in atom.split(":") if value]
    try:
        return all(float(value) == 0.0 for value in values)
    except ValueError:
        raise RunError(f"unreadable delay in {flat(entry)}") from None


def for_icarus(tree, cells):
    """The SDF as Icarus can annotate it, and notes of what was left out.

    INTERCONNECT entries go once they are shown to be zero, because no parasitics are read and Icarus would
    need -ginterconnect for them. TIMINGCHECK entries go because Icarus ignores timing checks. An IOPATH from a
    pin that shares its net with another pin of the cell goes too, because Icarus merges those ports and can't
    find the path. That arc keeps the kit model's zero delay."""
    notes = []
    kept_cells = []
    for cell in tree[1:]:
        if head(cell) != "CELL":
            continue
        instance = next((part for part in cell if head(part) == "INSTANCE"), None)
        name = instance[1] if instance and len(instance) > 1 else ""
        pins = cells.get(name, (None, {}))[1]
        kept = ["CELL"] + [part for part in cell if head(part) in ("CELLTYPE", "INSTANCE")]
        for delay in (part for part in cell if head(part) == "DELAY"):
            blocks = []
            for block in delay[1:]:
                entries = []
                for entry in block[1:]:
                    kind = head(entry)
                    if kind == "INTERCONNECT":
                        if not zero_delay(entry):
                            raise RunError(f"a wire delay in the SDF, which the bench can't annotate: {flat(entry)}")
                        continue
                    if kind == "IOPATH" and isinstance(entry[1], str):
                        net = pins.get(entry[1])
                        sharing = sorted(pin for pin, other in pins.items() if other == net and pin != entry[1])
                        if net is not None and sharing:
                            notes.append(f"{name} {entry[1]} to {entry[2]} keeps zero delay: "
                                         f"{entry[1]} shares net {net} with {', '.join(sharing)}")
                            continue
                    entries.append(entry)
                if entries:
                    blocks.append([block[0]] + entries)
            if blocks:
                kept.append(["DELAY"] + blocks)
        if any(head(part) == "DELAY" for part in kept):
            kept_cells.append(kept)
        elif name:
            raise RunError(f"no delay left for cell {name} in the SDF")
    header = [part for part in tree if head(part) != "CELL"]
    return header + kept_cells, sorted(set(notes))


def write_sdf(netlist, liberty, cells, loads, out, corner):
    raw = out / f"cam_ctrl_{corner}.sdf"
    script = out / f"sdf_{corner}.tcl"
    # OpenSTA leaves the reset arcs out of its delay calculation by default and writes them as zero.
    script.write_text("\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        *(f"set_load {load} [get_ports {pattern}]" for load, pattern in loads),
        "set sta_preset_clear_arcs_enabled 1",
        f"write_sdf -divider . -digits 4 -no_timestamp -no_version {raw}",
        "exit",
    ]) + "\n")
    if raw.exists():
        raw.unlink()
    code, text = run(["sta", "-no_splash", "-exit", str(script)], out / f"sta_{corner}.log")
    if code != 0 or not raw.is_file() or re.search(r"^(Error|Warning)", text, re.M):
        raise RunError(f"OpenSTA did not write a clean SDF at the {corner} corner:\n{text}")
    tree, notes = for_icarus(sdf_tree(raw.read_text()), cells)
    path = out / f"cam_ctrl_{corner}_icarus.sdf"
    path.write_text(sdf_text(tree) + "\n")
    return path, notes


# simulation

def compile_bench(mode, netlist, kit, files, out, corner, selection):
    image = out / f"{mode['top']}_{corner}.vvp"
    sources = [mode["source"], netlist, kit, files["udp"]] + ([MODEL] if mode["model"] else [])
    for source in sources:
        if not Path(source).is_file():
            raise RunError(f"missing source {source}")
    command = ["iverilog", "-g2012", "-gspecify", f"-T{selection}", "-s", mode["top"], "-o", str(image)]
    code, text = run(command + [str(source) for source in sources], out / f"{mode['top']}_{corner}.compile.log")
    ignored = [line for line in text.splitlines() if TIMING_CHECK_WARNING in line]
    other = [line for line in text.splitlines() if line.strip() and TIMING_CHECK_WARNING not in line]
    if code != 0 or not image.is_file():
        raise RunError("iverilog failed:\n" + "\n".join(other))
    for line in other:
        print(line)
    print(f"iverilog: {len(ignored)} timing checks in the kit models left out, as Icarus supports none")
    return image


def figure_value(text, name):
    """The one value printed as 'name = N', an integer."""
    values = re.findall(rf"^\s*{name}\s*=\s*(\S*)\s*$", text, re.M)
    if len(values) != 1:
        raise RunError(f"the simulation printed {len(values)} lines '{name} = N', not one")
    if not re.fullmatch(r"\d+", values[0]):
        raise RunError(f"{name} = {values[0]} is not a count")
    return int(values[0])


def simulate(mode, image, sdf, out, corner, params):
    plusargs = [f"+sdf={sdf}"] + ([f"+cam_model_params={params}"] if mode["model"] else [])
    code, text = run(["vvp", "-n", str(image)] + plusargs, out / f"{mode['top']}_{corner}.log")

    # The corner's own count is echoed under a name of its own, so that the total below is the one figure.
    echo = re.sub(rf"^(\s*){mode['figure']}(\s*=)", rf"\g<1>{mode['figure']}_{corner}\2", text, flags=re.M)
    print(echo, end="" if echo.endswith("\n") else "\n")
    if code != 0:
        raise RunError(f"vvp exited with {code}")
    messages = [line for line in text.splitlines() if line.startswith(("SDF ERROR", "SDF WARNING"))]
    if messages:
        raise RunError(f"the SDF was not annotated in full: {messages[0]}")
    return figure_value(text, mode["figure"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--model-params", type=Path, default=MODEL_PARAMS,
                        help="cam_model's parameter file (default: the typical one in tests/cases)")
    arguments = parser.parse_args()
    mode = MODES[arguments.mode]
    params = arguments.model_params.resolve()

    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    out.mkdir(parents=True, exist_ok=True)
    try:
        missing = [tool for tool in TOOLS if not shutil.which(tool)]
        if missing:
            raise RunError(f"not on the PATH: {', '.join(missing)}")
        files = kit_files()
        netlist, cells, ports = write_netlist(files, out)
        if not CONSTRAINTS.is_file():
            raise RunError(f"missing {CONSTRAINTS}")
        loads = output_loads(CONSTRAINTS.read_text(), ports)
        print(f"output loads from {CONSTRAINTS.name}: {len(loads)} set_load lines on {len(ports)} outputs")
        kit = kit_cells(files, {kind for kind, _ in cells.values()}, out)
        total = 0
        for corner in mode["corners"]:
            liberty, selection = CORNERS[corner]
            print(f"{mode['top']} at the {corner} corner: {liberty}, {selection} delays")
            sdf, notes = write_sdf(netlist, files[corner], cells, loads, out, corner)
            for note in notes:
                print(f"note: {note}")
            image = compile_bench(mode, netlist, kit, files, out, corner, selection)
            total += simulate(mode, image, sdf, out, corner, params)
    except RunError as error:
        sys.exit(f"run_logic: {error}")
    print(f"{mode['figure']} = {total}")


if __name__ == "__main__":
    main()
