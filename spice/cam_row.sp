* cam_row: one 16-bit word on a shared matchline
.include cam_cell.sp

.subckt cam_row bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ wl pre_b srch iso match vdd vvdd vvss vss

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
xsense ml pre_b srch iso match vvdd vss ml_sense

* estimated wire loads
* The cell pitch is taken as about 3.0 um by 2.6 um and the wiring as about 0.2 fF/um, so the row's
* ML and WL run 48 um (9.6 fF each) and the row's share of each column line is 2.6 um (0.52 fF).
xcml ml vss cparasitic c=9.6f
xcwl wl vss cparasitic c=9.6f
xcbl0 bl0 vss cparasitic c=0.52f
xcbl1 bl1 vss cparasitic c=0.52f
xcbl2 bl2 vss cparasitic c=0.52f
xcbl3 bl3 vss cparasitic c=0.52f
xcbl4 bl4 vss cparasitic c=0.52f
xcbl5 bl5 vss cparasitic c=0.52f
xcbl6 bl6 vss cparasitic c=0.52f
xcbl7 bl7 vss cparasitic c=0.52f
xcbl8 bl8 vss cparasitic c=0.52f
xcbl9 bl9 vss cparasitic c=0.52f
xcbl10 bl10 vss cparasitic c=0.52f
xcbl11 bl11 vss cparasitic c=0.52f
xcbl12 bl12 vss cparasitic c=0.52f
xcbl13 bl13 vss cparasitic c=0.52f
xcbl14 bl14 vss cparasitic c=0.52f
xcbl15 bl15 vss cparasitic c=0.52f
xcblb0 blb0 vss cparasitic c=0.52f
xcblb1 blb1 vss cparasitic c=0.52f
xcblb2 blb2 vss cparasitic c=0.52f
xcblb3 blb3 vss cparasitic c=0.52f
xcblb4 blb4 vss cparasitic c=0.52f
xcblb5 blb5 vss cparasitic c=0.52f
xcblb6 blb6 vss cparasitic c=0.52f
xcblb7 blb7 vss cparasitic c=0.52f
xcblb8 blb8 vss cparasitic c=0.52f
xcblb9 blb9 vss cparasitic c=0.52f
xcblb10 blb10 vss cparasitic c=0.52f
xcblb11 blb11 vss cparasitic c=0.52f
xcblb12 blb12 vss cparasitic c=0.52f
xcblb13 blb13 vss cparasitic c=0.52f
xcblb14 blb14 vss cparasitic c=0.52f
xcblb15 blb15 vss cparasitic c=0.52f
xcsl0 sl0 vss cparasitic c=0.52f
xcsl1 sl1 vss cparasitic c=0.52f
xcsl2 sl2 vss cparasitic c=0.52f
xcsl3 sl3 vss cparasitic c=0.52f
xcsl4 sl4 vss cparasitic c=0.52f
xcsl5 sl5 vss cparasitic c=0.52f
xcsl6 sl6 vss cparasitic c=0.52f
xcsl7 sl7 vss cparasitic c=0.52f
xcsl8 sl8 vss cparasitic c=0.52f
xcsl9 sl9 vss cparasitic c=0.52f
xcsl10 sl10 vss cparasitic c=0.52f
xcsl11 sl11 vss cparasitic c=0.52f
xcsl12 sl12 vss cparasitic c=0.52f
xcsl13 sl13 vss cparasitic c=0.52f
xcsl14 sl14 vss cparasitic c=0.52f
xcsl15 sl15 vss cparasitic c=0.52f
xcslb0 slb0 vss cparasitic c=0.52f
xcslb1 slb1 vss cparasitic c=0.52f
xcslb2 slb2 vss cparasitic c=0.52f
xcslb3 slb3 vss cparasitic c=0.52f
xcslb4 slb4 vss cparasitic c=0.52f
xcslb5 slb5 vss cparasitic c=0.52f
xcslb6 slb6 vss cparasitic c=0.52f
xcslb7 slb7 vss cparasitic c=0.52f
xcslb8 slb8 vss cparasitic c=0.52f
xcslb9 slb9 vss cparasitic c=0.52f
xcslb10 slb10 vss cparasitic c=0.52f
xcslb11 slb11 vss cparasitic c=0.52f
xcslb12 slb12 vss cparasitic c=0.52f
xcslb13 slb13 vss cparasitic c=0.52f
xcslb14 slb14 vss cparasitic c=0.52f
xcslb15 slb15 vss cparasitic c=0.52f
.ends cam_row
