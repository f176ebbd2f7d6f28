strobe: strobe margin over the row's own single-bit-miss sense crossing, with mismatch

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

* one search from the stored words, with its rising edge at 1 ns
* Until then the key latches are open and both matchlines precharge. iso is high at the operating point
* only to reset the flag latches, which hold whatever state the operating point gives them otherwise.
vgclk gclk_in 0 pwl(0 0 1n 0 1.1n {vdd})
xbgclk gclk gclk_in vdd vss sg13g2_buf_8
vsrch srch_in 0 pwl(0 0 1n 0 1.1n {vdd})
xbsrch srch srch_in vdd vss sg13g2_buf_8
vpre_b pre_b_in 0 pwl(0 0 1n 0 1.1n {vdd})
xbpre_b pre_b pre_b_in vdd vss sg13g2_buf_8
viso iso_in 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
xbiso iso iso_in vdd vss sg13g2_buf_8

* key: the stored word with bit 15, the cell farthest from the sense, inverted
.include strobe_keys.inc

* the row under test with its search-line drivers and their load, bitline precharge and flag load, the
* replica row with ml_strobe, and the stored words
.include row_fixture.inc

* The row's trip point is found after the transient with ml and the strobe forced through these
* resistors, which are open during the transient.
rforce_ml ml ml_force 1e12
vforce_ml ml_force 0 0
rforce_strobe strobe strobe_force 1e12
vforce_strobe strobe_force 0 {vdd}

.control
tran 0.02n 5n 0 0.1n
.include row_fixture_split.inc
let supply = v(vdd)[0]
let half = supply / 2
meas tran strobe_at when v(strobe)=$&half rise=1 td=1n
meas tran edge_at when v(sl15)=$&half rise=1 td=1n

* trip point: ml swept down with the strobe held high until the flag falls through half the supply
* A coarse sweep finds the 40 mV step that holds the crossing, and a sweep in 2 mV steps across that step
* finds the crossing itself, on the same points as one 2 mV sweep down from the supply. The fine sweep starts
* two steps above the coarse point: in a CI run ngspice's measure found no crossing in a sweep's first interval.
alter rforce_ml = 1
alter rforce_strobe = 1
dc vforce_ml $&supply 0 -0.04
let half = v(vdd)[0] / 2
meas dc coarse_v find v(ml_force) when v(match)=$&half fall=1
let upper = v(vdd)[0] - 0.04 * floor((v(vdd)[0] - coarse_v) / 0.04)
let lower = upper - 0.04
let start = upper + 0.004
dc vforce_ml $&start $&lower -0.002
let half = v(vdd)[0] / 2
meas dc trip_v find v(ml_force) when v(match)=$&half fall=1

setplot tran1
let trip_v = dc2.trip_v
meas tran cross_at when v(ml)=$&trip_v fall=1 td=1n
let margin_ps = (strobe_at - cross_at) * 1e12
let strobe_ns = (strobe_at - edge_at) * 1e9
let sense_ns = (cross_at - edge_at) * 1e9
print trip_v strobe_ns sense_ns margin_ps
.endc
.end
