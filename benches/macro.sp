cam16x16 macro bench: release with a write held, 16 writes, 32 searches at 50 MHz, 16 reads
.include ../spice/cam16x16.sp

* Whole-macro runs use reltol=1e-3, not the 1e-4 of the block benches. Every figure here is a logic level, a
* time of a nanosecond or more, or an average supply current. The step limit is 2 ns, not 0.5 ns: the long
* steps fall in the settled stretches of each cycle, and the edges keep the steps that the error control sets.
* At every corner it left search_power within 0.03% and write_split within 0.03 points of 0.5 ns, with
* 11 to 14% fewer timepoints (testbench notes, Integration settings).
.options reltol=1e-3

* supplies: the macro alone on vsup, the host on vh
vsup vdd 0 {vdd}
vh vh 0 {vdd}

* clock at 50 MHz, first rising edge at 2 ns
v_clk h_clk 0 pulse(0 {vdd} 2.0n 0.1n 0.1n 9.9n 20.0n)
xh_clk clk h_clk vh 0 sg13g2_buf_8

* host registers, 1 ns after each rising edge, through kit buffers
.include macro_host.inc

* macro with a kit inverter and 10 fF on every output
.include cam16x16_dut.inc

* the pattern held in retention
.include cam16x16_pattern.inc

* word lines, for the split of every write at their fall
.save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)

.control
tran 0.05n 1304n 0 2n
.include cam16x16_split.inc

* the write held from the release
.include macro_first_write.inc

* every write at the fall of its word line
.include macro_write_split.inc

* search power over the 32 search cycles
meas tran supply_avg avg i(vsup) from=342n to=982n
meas tran vdd_avg avg v(vdd) from=342n to=982n
let search_power_uw = -supply_avg * vdd_avg * 1e6
print search_power_uw
let timepoints = length(time)
print timepoints

* outputs for the cycle checks of measure/function_post.py
set wr_singlescale
set wr_vecnames
wrdata macro.waves v(vdd) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6)
+ v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
+ v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7) v(rdata8)
+ v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15) v(ready)
.endc
.end
