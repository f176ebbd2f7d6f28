flag_glitch: one row and the replica, match and miss in every order and a search after iso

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

* control through kit buffers, 50 MHz with the rising edge of cycle k at 20k - 18 ns
* pre_b releases with the rising edge and restarts 0.5 ns after the falling edge. Cycle 6 has no search.
vgclk gclk_in 0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 20n)
xbgclk gclk gclk_in vdd vss sg13g2_buf_8
vsrch srch_in 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0 42n 0 42.1n {vdd}
+ 52n {vdd} 52.1n 0 62n 0 62.1n {vdd} 72n {vdd} 72.1n 0 82n 0 82.1n {vdd} 92n {vdd} 92.1n 0
+ 122n 0 122.1n {vdd} 132n {vdd} 132.1n 0 142n 0 142.1n {vdd} 152n {vdd} 152.1n 0 162n 0 162.1n {vdd} 172n {vdd} 172.1n 0)
xbsrch srch srch_in vdd vss sg13g2_buf_8
vpre_b pre_b_in 0 pulse(0 {vdd} 2n 0.1n 0.1n 10.4n 20n)
xbpre_b pre_b pre_b_in vdd vss sg13g2_buf_8

* iso resets the flag latches at the operating point, and pulses again in the low phase of cycle 6
viso iso_in 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 113n 0 113.1n {vdd} 116n {vdd} 116.1n 0)
xbiso iso iso_in vdd vss sg13g2_buf_8

* keys, changing 1 ns after the rising edge, for cycles 1 to 9: exact, exact, miss on bit 15, miss on bit 0,
* exact, no search, miss on bit 15, exact, exact
.include flag_glitch_keys.inc

* the row under test with its search-line drivers and their load, bitline precharge and flag load, the
* replica row with ml_strobe, and the stored words
.include row_fixture.inc

* The run ends 13 ns into cycle 9, once the precharge has restored the matchline, and the flag is judged
* cycle by cycle against benches/flag_glitch.checks.json by measure/glitch_post.py.
.control
tran 0.05n 175n 0 1n
.include row_fixture_split.inc
set wr_singlescale
set wr_vecnames
wrdata flag_glitch.waves v(vdd) v(match) v(strobe) v(ml) v(rml)
.endc
.end
