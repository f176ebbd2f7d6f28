row_search: single-bit-miss search delay of one word row, flags strobed by the replica

.include ../spice/cam_row.sp
.include ../spice/ml_strobe.sp
.include ../spice/sl_driver.sp
.include ../spice/bl_precharge.sp
.include ../spice/header.sp
.include ../spice/footer.sp

* supplies and retention switches, both on
vdd vdd 0 {vdd}
vss vss 0 0
xhead sleep vdd vvdd vss header
xfoot wake vvss vss footer
vsleep sleep_in 0 0
vwake wake_in 0 {vdd}
xbsleep sleep sleep_in vdd vss sg13g2_buf_8
xbwake wake wake_in vdd vss sg13g2_buf_8

* control through kit buffers, 50 MHz with rising edges every 20 ns
* pre_b releases with the rising edge and restarts 0.5 ns after the falling edge. iso is high for the first 10 ns.
vgclk gclk_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd}
+ 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0)
xbgclk gclk gclk_in vdd vss sg13g2_buf_8
vsrch srch_in 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd}
+ 70n {vdd} 70.1n 0)
xbsrch srch srch_in vdd vss sg13g2_buf_8
vpre_b pre_b_in 0 pwl(0 0 20n 0 20.1n {vdd} 30.5n {vdd} 30.6n 0 40n 0 40.1n {vdd} 50.5n {vdd} 50.6n 0 60n 0
+ 60.1n {vdd} 70.5n {vdd} 70.6n 0 80n 0 80.1n {vdd} 90.5n {vdd} 90.6n 0)
xbpre_b pre_b pre_b_in vdd vss sg13g2_buf_8
viso iso_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xbiso iso iso_in vdd vss sg13g2_buf_8

* key 0x5a3c, then a miss on bit 12 at 21 ns, 0x5a3c at 41 ns and every bit inverted at 61 ns
.include row_search_keys.inc

* the row under test with its search-line drivers and their load, bitline precharge and flag load, the
* replica row with ml_strobe, and the stored words
.include row_fixture.inc

.tran 0.1n 96n 0 2n

* The row holds 0x5a3c. Cycles 1 to 3 search exact, single-bit miss on bit 12 and exact,
* and cycle 4 has no operation while the key changes.
.meas tran sbm_delay trig v(slb12) val={vdd/2} rise=1 td=40n targ v(match) val={vdd/2} fall=1 td=40n
.meas tran strobe_delay trig v(slb12) val={vdd/2} rise=1 td=40n targ v(strobe) val={vdd/2} rise=1 td=40n
.meas tran vvdd_least min v(vvdd) from=20n to=80n
.meas tran vdd_now find v(vdd) at=1n

* flag at the end of every high and low phase: low before the first search, high after each exact search
.meas tran flag0 find v(match) at=19.5n
.meas tran flag1 find v(match) at=29.5n
.meas tran flag2 find v(match) at=39.5n
.meas tran flag3 find v(match) at=49.5n
.meas tran flag4 find v(match) at=59.5n
.meas tran flag5 find v(match) at=69.5n
.meas tran flag6 find v(match) at=79.5n
.meas tran flag7 find v(match) at=89.5n
.meas tran flag8 find v(match) at=95.5n
.meas tran row_errors param='(flag0 > vdd/2) + (flag1 < vdd/2) + (flag2 < vdd/2) + (flag3 > vdd/2) + (flag4 > vdd/2) + (flag5 < vdd/2) + (flag6 < vdd/2) + (flag7 < vdd/2) + (flag8 < vdd/2)'

.include row_search_split.inc

* A wrong flag or a cell that starts near its metastable point divides by zero here, so no delay is
* printed and the run fails rather than report a figure from a broken search.
.meas tran sbm_delay_ns param='sbm_delay*1e9/(row_errors + weak_cells == 0)'
.meas tran strobe_ns param='strobe_delay*1e9'
.meas tran vvdd_droop_mv param='(vdd_now - vvdd_least)*1e3'

.end
