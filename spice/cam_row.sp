* cam_row: one 16-bit word on a shared matchline, the drawn core
.include cam_cell.sp

.subckt cam_row bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ wl pre_b strobe iso match ml vdd vvdd vvss vss

* bits
xbit0 bl0 blb0 wl ml sl0 slb0 vdd vvss vss cam_cell
xbit1 bl1 blb1 wl ml sl1 slb1 vdd vvss vss cam_cell
xbit2 bl2 blb2 wl ml sl2 slb2 vdd vvss vss cam_cell
xbit3 bl3 blb3 wl ml sl3 slb3 vdd vvss vss cam_cell
xbit4 bl4 blb4 wl ml sl4 slb4 vdd vvss vss cam_cell
xbit5 bl5 blb5 wl ml sl5 slb5 vdd vvss vss cam_cell
xbit6 bl6 blb6 wl ml sl6 slb6 vdd vvss vss cam_cell
xbit7 bl7 blb7 wl ml sl7 slb7 vdd vvss vss cam_cell
xbit8 bl8 blb8 wl ml sl8 slb8 vdd vvss vss cam_cell
xbit9 bl9 blb9 wl ml sl9 slb9 vdd vvss vss cam_cell
xbit10 bl10 blb10 wl ml sl10 slb10 vdd vvss vss cam_cell
xbit11 bl11 blb11 wl ml sl11 slb11 vdd vvss vss cam_cell
xbit12 bl12 blb12 wl ml sl12 slb12 vdd vvss vss cam_cell
xbit13 bl13 blb13 wl ml sl13 slb13 vdd vvss vss cam_cell
xbit14 bl14 blb14 wl ml sl14 slb14 vdd vvss vss cam_cell
xbit15 bl15 blb15 wl ml sl15 slb15 vdd vvss vss cam_cell

* matchline sense
xsense ml pre_b strobe iso match vvdd vss ml_sense
.ends cam_row
