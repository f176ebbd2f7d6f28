"""Parsing in the sequencer's run script: figure lines, netlist names and the SDF that Icarus gets."""
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "run_logic.py"
spec = importlib.util.spec_from_file_location("run_logic", SCRIPT)
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)

NETLIST = """module cam_ctrl(clk, wake, ready);
  input clk;
  wire clk;
  sg13g2_inv_1 \\g_addr[0].u_inv  (
    .A(clk),
    .Y(ready)
  );
  sg13g2_dfrbpq_1 u_ready (
    .CLK(clk),
    .D(wake),
    .Q(ready),
    .RESET_B(wake)
  );
endmodule
"""

SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DIVIDER .)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "cam_ctrl")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT clk g_addr_0__u_inv.A (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE g_addr_0__u_inv)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0256::0.0300) (0.0262::0.0298))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE u_ready)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.2008::0.2345) (0.1894::0.2132))
    (IOPATH RESET_B Q () (0.2400::0.2500))
   )
  )
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.0100::0.0200) (0.0300::0.0400))
  )
 )
)
"""


def cells():
    return run_logic.instances(run_logic.plain_names(NETLIST))


def test_one_figure_line_is_read():
    assert run_logic.figure_value("FAIL 3.000 ns: rdata is 0000\nfailures = 2\n", "failures") == 2


@pytest.mark.parametrize("text", ["done\n", "failures = 0\nfailures = 1\n", "failures = x\n", "failures = -1\n"])
def test_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises(run_logic.RunError):
        run_logic.figure_value(text, "failures")


def test_escaped_names_become_plain_and_keep_their_pins():
    found = cells()
    assert found["g_addr_0__u_inv"] == ("sg13g2_inv_1", {"A": "clk", "Y": "ready"})
    assert found["u_ready"][1]["RESET_B"] == "wake"


def test_a_name_that_would_merge_fails():
    with pytest.raises(run_logic.RunError):
        run_logic.plain_names(NETLIST.replace("wire clk;", "wire g_addr_0__u_inv;"))


def test_icarus_sdf_keeps_cell_delays_and_drops_the_rest():
    tree, notes = run_logic.for_icarus(run_logic.sdf_tree(SDF), cells())
    text = run_logic.sdf_text(tree)
    assert "(IOPATH A Y (0.0256::0.0300) (0.0262::0.0298))" in text
    assert "(IOPATH CLK Q (0.2008::0.2345) (0.1894::0.2132))" in text
    for gone in ("INTERCONNECT", "TIMINGCHECK", "RESET_B", '"cam_ctrl"'):
        assert gone not in text
    assert notes == ["u_ready RESET_B to Q keeps zero delay: RESET_B shares net wake with D"]
    assert run_logic.sdf_tree(text) == tree


def test_a_wire_delay_fails():
    wired = SDF.replace("(INTERCONNECT clk g_addr_0__u_inv.A (0.0000::0.0000))",
                        "(INTERCONNECT clk g_addr_0__u_inv.A (0.0100::0.0200))")
    with pytest.raises(run_logic.RunError):
        run_logic.for_icarus(run_logic.sdf_tree(wired), cells())


@pytest.mark.parametrize("broken", [SDF[:-3], SDF.replace("(0.0000::0.0000)", "(0.0000::zero)")])
def test_garbled_sdf_fails(broken):
    with pytest.raises(run_logic.RunError):
        run_logic.for_icarus(run_logic.sdf_tree(broken), cells())
