read SNM and N-curve of the CAM cell with a whole word reading through the footer
.include ../spice/cam_cell.sp

* supplies
vddw vddw 0 {vdd}
vddh vddh 0 {vdd}

* read controls: footer on, word line up, precharge holding the bitlines at vdd, search lines low
xrwake wake vddw 0 rppd w=0.5u l=2u
xrwl wl vddw 0 rppd w=0.5u l=2u
xrpre preb 0 0 rppd w=0.5u l=2u
xrml ml vddw 0 rppd w=0.5u l=2u
xrsl sl 0 0 rppd w=0.5u l=2u

* one word of 16 cells reading through the footer
xfooter wake vvss 0 footer
xpre0 bl0 blb0 preb vddw bl_precharge
xpre1 bl1 blb1 preb vddw bl_precharge
xpre2 bl2 blb2 preb vddw bl_precharge
xpre3 bl3 blb3 preb vddw bl_precharge
xpre4 bl4 blb4 preb vddw bl_precharge
xpre5 bl5 blb5 preb vddw bl_precharge
xpre6 bl6 blb6 preb vddw bl_precharge
xpre7 bl7 blb7 preb vddw bl_precharge
xpre8 bl8 blb8 preb vddw bl_precharge
xpre9 bl9 blb9 preb vddw bl_precharge
xpre10 bl10 blb10 preb vddw bl_precharge
xpre11 bl11 blb11 preb vddw bl_precharge
xpre12 bl12 blb12 preb vddw bl_precharge
xpre13 bl13 blb13 preb vddw bl_precharge
xpre14 bl14 blb14 preb vddw bl_precharge
xpre15 bl15 blb15 preb vddw bl_precharge
xc0 bl0 blb0 wl ml sl sl vddw vvss 0 cam_cell
xc1 bl1 blb1 wl ml sl sl vddw vvss 0 cam_cell
xc2 bl2 blb2 wl ml sl sl vddw vvss 0 cam_cell
xc3 bl3 blb3 wl ml sl sl vddw vvss 0 cam_cell
xc4 bl4 blb4 wl ml sl sl vddw vvss 0 cam_cell
xc5 bl5 blb5 wl ml sl sl vddw vvss 0 cam_cell
xc6 bl6 blb6 wl ml sl sl vddw vvss 0 cam_cell
xc7 bl7 blb7 wl ml sl sl vddw vvss 0 cam_cell
xc8 bl8 blb8 wl ml sl sl vddw vvss 0 cam_cell
xc9 bl9 blb9 wl ml sl sl vddw vvss 0 cam_cell
xc10 bl10 blb10 wl ml sl sl vddw vvss 0 cam_cell
xc11 bl11 blb11 wl ml sl sl vddw vvss 0 cam_cell
xc12 bl12 blb12 wl ml sl sl vddw vvss 0 cam_cell
xc13 bl13 blb13 wl ml sl sl vddw vvss 0 cam_cell
xc14 bl14 blb14 wl ml sl sl vddw vvss 0 cam_cell
xc15 bl15 blb15 wl ml sl sl vddw vvss 0 cam_cell

* word 0x5A3C
.nodeset v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0
.nodeset v(xc3.q)={vdd} v(xc3.qb)=0 v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)={vdd} v(xc5.qb)=0
.nodeset v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)=0 v(xc8.qb)={vdd}
.nodeset v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.nodeset v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0
.nodeset v(xc15.q)=0 v(xc15.qb)={vdd}

* fresh halves on the same vvss, word line up, bitlines held at vdd
xpreh blh blbh preb vddh bl_precharge

* butterfly: two open halves on one input sweep
vsweep sweep 0 0
xrina sweep ina 0 rppd w=0.5u l=2u
xrinb sweep inb 0 rppd w=0.5u l=2u
xbfa outa ina blh wl ml sl vddh vvss 0 cam_half
xbfb outb inb blbh wl ml sl vddh vvss 0 cam_half

* N-curve: a closed latch with q forced through a low resistance from the same sweep
xrforce sweep nq 0 rsil w=2u l=2u
xnca nq nqb blh wl ml sl vddh vvss 0 cam_half
xncb nqb nq blbh wl ml sl vddh vvss 0 cam_half

.control
op
let word_ua = -1e6 * i(vddw)
let rise_mv = 1000 * v(vvss)
let top = v(vddh) + 0.05
set top = $&top
echo read_word_ua = $&word_ua
echo read_vvss_mv = $&rise_mv

set wr_singlescale
set wr_vecnames
dc vsweep 0 $top 0.01
wrdata read_butterfly.txt v(sweep) v(outa) v(outb)
let inject = -i(vsweep)
wrdata read_ncurve.txt v(nq) inject
let peak_mv = 1000 * vecmax(v(vvss))
echo read_vvss_peak_mv = $&peak_mv
.endc

.end
