* cam_row: one 16-bit word on a shared matchline, the drawn core

.subckt cam_row bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ wl pre_b strobe iso match ml vdd vvdd vvss vss

* bits, each two cam_half cross-coupled as in cam_cell
* The storage nodes are named at this level (xbit3_q, xbit3_qb) and labelled so in the layout, so that a
* bench reaches them by the same name in the schematic and in the extracted row.
xbit0_true xbit0_q xbit0_qb bl0 wl ml slb0 vdd vvss vss cam_half
xbit0_comp xbit0_qb xbit0_q blb0 wl ml sl0 vdd vvss vss cam_half
xbit1_true xbit1_q xbit1_qb bl1 wl ml slb1 vdd vvss vss cam_half
xbit1_comp xbit1_qb xbit1_q blb1 wl ml sl1 vdd vvss vss cam_half
xbit2_true xbit2_q xbit2_qb bl2 wl ml slb2 vdd vvss vss cam_half
xbit2_comp xbit2_qb xbit2_q blb2 wl ml sl2 vdd vvss vss cam_half
xbit3_true xbit3_q xbit3_qb bl3 wl ml slb3 vdd vvss vss cam_half
xbit3_comp xbit3_qb xbit3_q blb3 wl ml sl3 vdd vvss vss cam_half
xbit4_true xbit4_q xbit4_qb bl4 wl ml slb4 vdd vvss vss cam_half
xbit4_comp xbit4_qb xbit4_q blb4 wl ml sl4 vdd vvss vss cam_half
xbit5_true xbit5_q xbit5_qb bl5 wl ml slb5 vdd vvss vss cam_half
xbit5_comp xbit5_qb xbit5_q blb5 wl ml sl5 vdd vvss vss cam_half
xbit6_true xbit6_q xbit6_qb bl6 wl ml slb6 vdd vvss vss cam_half
xbit6_comp xbit6_qb xbit6_q blb6 wl ml sl6 vdd vvss vss cam_half
xbit7_true xbit7_q xbit7_qb bl7 wl ml slb7 vdd vvss vss cam_half
xbit7_comp xbit7_qb xbit7_q blb7 wl ml sl7 vdd vvss vss cam_half
xbit8_true xbit8_q xbit8_qb bl8 wl ml slb8 vdd vvss vss cam_half
xbit8_comp xbit8_qb xbit8_q blb8 wl ml sl8 vdd vvss vss cam_half
xbit9_true xbit9_q xbit9_qb bl9 wl ml slb9 vdd vvss vss cam_half
xbit9_comp xbit9_qb xbit9_q blb9 wl ml sl9 vdd vvss vss cam_half
xbit10_true xbit10_q xbit10_qb bl10 wl ml slb10 vdd vvss vss cam_half
xbit10_comp xbit10_qb xbit10_q blb10 wl ml sl10 vdd vvss vss cam_half
xbit11_true xbit11_q xbit11_qb bl11 wl ml slb11 vdd vvss vss cam_half
xbit11_comp xbit11_qb xbit11_q blb11 wl ml sl11 vdd vvss vss cam_half
xbit12_true xbit12_q xbit12_qb bl12 wl ml slb12 vdd vvss vss cam_half
xbit12_comp xbit12_qb xbit12_q blb12 wl ml sl12 vdd vvss vss cam_half
xbit13_true xbit13_q xbit13_qb bl13 wl ml slb13 vdd vvss vss cam_half
xbit13_comp xbit13_qb xbit13_q blb13 wl ml sl13 vdd vvss vss cam_half
xbit14_true xbit14_q xbit14_qb bl14 wl ml slb14 vdd vvss vss cam_half
xbit14_comp xbit14_qb xbit14_q blb14 wl ml sl14 vdd vvss vss cam_half
xbit15_true xbit15_q xbit15_qb bl15 wl ml slb15 vdd vvss vss cam_half
xbit15_comp xbit15_qb xbit15_q blb15 wl ml sl15 vdd vvss vss cam_half

* dummy compare pairs at the row's ends and beside the two taps, one on each side of each break
* They continue the matchline diffusion of the cell beside them, with both gates off. The dummies of the
* latch and pull-up rows have every terminal on one net and no schematic device.
xdummy0_data ml vss xdummy0_mid vss sg13_lv_nmos w=0.30u l=0.13u
xdummy0_search xdummy0_mid vss vss vss sg13_lv_nmos w=0.30u l=0.13u
xdummy1_data ml vss xdummy1_mid vss sg13_lv_nmos w=0.30u l=0.13u
xdummy1_search xdummy1_mid vss vss vss sg13_lv_nmos w=0.30u l=0.13u
xdummy2_data ml vss xdummy2_mid vss sg13_lv_nmos w=0.30u l=0.13u
xdummy2_search xdummy2_mid vss vss vss sg13_lv_nmos w=0.30u l=0.13u
xdummy3_data ml vss xdummy3_mid vss sg13_lv_nmos w=0.30u l=0.13u
xdummy3_search xdummy3_mid vss vss vss sg13_lv_nmos w=0.30u l=0.13u
xdummy4_data ml vss xdummy4_mid vss sg13_lv_nmos w=0.30u l=0.13u
xdummy4_search xdummy4_mid vss vss vss sg13_lv_nmos w=0.30u l=0.13u
xdummy5_data ml vss xdummy5_mid vss sg13_lv_nmos w=0.30u l=0.13u
xdummy5_search xdummy5_mid vss vss vss sg13_lv_nmos w=0.30u l=0.13u

* matchline sense
xsense ml pre_b strobe iso match vvdd vss ml_sense
.ends cam_row
