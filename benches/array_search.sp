array_search: single-bit-miss search delay of the array, on the row and bit farthest from the drivers and the sense

.include ../spice/cam_array.sp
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
vgclk gclk_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd})
xbgclk gclk gclk_in vdd vss sg13g2_buf_8
vsrch srch_in 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd})
xbsrch srch srch_in vdd vss sg13g2_buf_8
vpre_b pre_b_in 0 pwl(0 0 20n 0 20.1n {vdd} 30.5n {vdd} 30.6n 0 40n 0 40.1n {vdd})
xbpre_b pre_b pre_b_in vdd vss sg13g2_buf_8
viso iso_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xbiso iso iso_in vdd vss sg13g2_buf_8

* control wires across the macro edge
xw_gclk gclk vss cparasitic c=12f
xw_srch srch vss cparasitic c=12f
xw_pre_b pre_b vss cparasitic c=12f
xw_iso iso vss cparasitic c=12f

* key 0x5a3c, then the miss key 0xda3c at 21 ns
.include array_search_keys.inc

* drivers, precharge, idle word lines, the array with ml_strobe, and the flag loads
.include array_search_fixture.inc

* 16 words and the replica; row 15 holds 0x5a3c and row 14 holds 0xda3c
.include array_search_words.inc

* the nodes that the checks and measures read
.include array_search_save.inc

.control
tran 0.1n 50n 0 2n
let half = v(vdd)[0] / 2

* Searches at 20 and 40 ns: exact on row 15, then a miss on its bit 15. Row 15 holds 0 in bit 15, so the
* miss raises sl15 and opens that bit's compare pair alone.
meas tran sbm_delay trig v(sl15) val=$&half rise=1 td=40n targ v(match15) val=$&half fall=1 td=40n
meas tran strobe_delay trig v(sl15) val=$&half rise=1 td=40n targ v(strobe) val=$&half rise=1 td=40n
meas tran vvdd_least min v(vvdd) from=20n to=50n
let strobe_ns = strobe_delay * 1e9
let vvdd_droop_mv = (v(vdd)[0] - vvdd_least) * 1e3
print strobe_ns vvdd_droop_mv

* split of every cell at the start, and all 16 flags at the end of every cycle
.include array_search_checks.inc

* A wrong flag or a cell that starts near its metastable point voids the run, so no delay is reported
* from a broken search.
if row_errors + weak_cells eq 0
  let sbm_delay_ns = sbm_delay * 1e9
  print sbm_delay_ns
else
  echo ERROR: a wrong flag or a weak cell voids the search delay
end
let timepoints = length(time)
print timepoints
.endc

.end
