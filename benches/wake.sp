cam16x16 wake bench: retention with the clock running, release with a search held, 16 reads
.include ../spice/cam16x16.sp

* Whole-macro runs use reltol=1e-3, not the 1e-4 of the block benches. Every figure here is a logic level, a
* time of a nanosecond or more, or an average supply current. The step limit is 2 ns, not 0.5 ns: the long
* steps fall in the settled stretches of each cycle, and the edges keep the steps that the error control sets.
* At every corner it left wake_ns within 0.07 ns, separation_mv and the verdicts unchanged and the
* retention current at ff within 1 nA of 0.5 ns, with 14 to 16% fewer timepoints (testbench notes,
* Integration settings).
.options reltol=1e-3

* supplies: the macro alone on vsup, the host on vh
vsup vdd 0 {vdd}
vh vh 0 {vdd}

* clock at 50 MHz, first rising edge at 2 ns, running through retention
v_clk h_clk 0 pulse(0 {vdd} 2.0n 0.1n 0.1n 9.9n 20.0n)
xh_clk clk h_clk vh 0 sg13g2_buf_8

* host registers: pd high until 63 ns, the search on word 5 held from the release, then 16 reads
.include wake_host.inc

* macro with a kit inverter and 10 fF on every output
.include cam16x16_dut.inc

* the pattern held in retention
.include cam16x16_pattern.inc

.control
tran 0.05n 424n 0 2n
.include cam16x16_split.inc

* retention current over two cycles with the clock running
meas tran retention_avg avg i(vsup) from=22n to=62n
let retention_ua = -retention_avg * 1e6
print retention_ua
let timepoints = length(time)
print timepoints

* outputs and storage nodes for measure/function_post.py
set wr_singlescale
set wr_vecnames
wrdata wake.waves v(vdd) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6)
+ v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
+ v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7) v(rdata8)
+ v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15) v(ready)
.include wake_cells.inc
.endc
.end
