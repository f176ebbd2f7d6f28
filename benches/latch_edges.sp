latch_edges: the input latches against the operation pulses at both clock edges, and masked searches, on the sequencer, drivers, three rows and the replica

.include ../spice/cam_ctrl.sp
.include ../spice/cam_row.sp
.include ../spice/ml_strobe.sp
.include ../spice/sl_driver.sp
.include ../spice/write_driver.sp
.include ../spice/wl_driver.sp
.include ../spice/bl_precharge.sp
.include ../spice/header.sp
.include ../spice/footer.sp

* The edges are timed to a few ps against margins of several hundred, so ngspice's default reltol serves: at tt
* it moved margin_ps by 11 ps and took a third of the CPU of 1e-4. At ss the operating point with the cells' .ic
* lines found no solution by gmin or source stepping and fell back to ngspice's transient op; with gmin at 1e-13
* (default 1e-12) dynamic gmin stepping finds it at every corner. A 2 ns step limit in place of 0.5 ns left
* margin_ps within 0.3 ps and mask_errors at 0 at every corner, with 10% fewer timepoints at tt (testbench
* notes, Integration settings).
.options reltol=1e-3 gmin=1e-13

* supplies: the macro's blocks on vdd, the host on vh
vdd vdd 0 {vdd}
vss vss 0 0
vh vh 0 {vdd}

* clock at 50 MHz, first rising edge at 2 ns
v_clk h_clk 0 pulse(0 {vdd} 2.0n 0.1n 0.1n 9.9n 20.0n)
xh_clk clk h_clk vh vss sg13g2_buf_8

* Host registers. pd is released 1 ns after the first rising edge with a masked search held. In cycles 1 to 9
* every input for the next cycle changes at the hold time after the rising edge, and key and data are the
* complement of the current ones, so they wait at the closed latches through the whole high phase. Cycles 10
* and 11 take their inputs at the setup time before their rising edge, with the complement of the last ones,
* mask included, standing before.
.include latch_edges_host.inc

* sequencer, header and footer, the 16 search-line and write drivers with the other rows' loads, the rows of
* words 0 to 2 with their word-line drivers, the replica row with ml_strobe, and the stored words
.include latch_edges_fixture.inc

.save v(clk) v(key0) v(wdata0) v(search_en) v(srch) v(wr) v(wl) v(match) v(xsl0.gclkb) v(xwd0.gclkb)
+ v(xctrl.stretch) v(xctrl.search_q) v(xwd0.d) v(write_en) v(xctrl.write_q)
.include latch_edges_save.inc

.tran 0.05n 240n 0 2n

* Cycles 1 to 11: the first search after wake-up with the low byte masked (a group filter), write, search
* (hit), search (miss on every bit), write of every bit inverted, search (hit), search with every bit masked,
* search with bit 0 alone compared (a miss in word 1), read, then a write of every other bit inverted and a
* search with the high byte masked, the last two at the setup time. In each, the rising margin runs from the last
* latch closing to the first pulse crossing half the supply, and the falling margin from the last pulse falling
* to the first latch output moving. A wrong cell or a wrong flag of a plain search divides margin_ps by zero, so
* the run fails rather than report a margin of a broken cycle. Wrong flags of the masked searches are counted
* in mask_errors.
.include latch_edges_meas.inc

.end
