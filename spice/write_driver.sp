* write_driver: write-data latch and bitline pull-downs for one column
.subckt write_driver wdata gclk wr iso bl blb vvdd vss
* local clock
xmpck gclkb gclk vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u
xmnck gclkb gclk vss vss sg13_lv_nmos w=0.30u l=0.13u

* data latch, transparent while gclk is low
* The input is a clocked inverter, so wdata reaches only gates. A pass gate would put a junction
* of the wdata net on the vvdd well, which is forward biased once vvdd has collapsed.
xmpi1 pin1 wdata vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u
xmpi2 db gclk pin1 vvdd sg13_lv_pmos w=0.60u l=0.13u
xmni2 db gclkb nin1 vss sg13_lv_nmos w=0.40u l=0.13u
xmni1 nin1 wdata vss vss sg13_lv_nmos w=0.40u l=0.13u
xmpd d db vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u
xmnd d db vss vss sg13_lv_nmos w=0.30u l=0.13u
xmpf1 pfb1 d vvdd vvdd sg13_lv_pmos w=0.30u l=0.13u  $ feedback only holds db, minimum size
xmpf2 db gclkb pfb1 vvdd sg13_lv_pmos w=0.30u l=0.13u
xmnf2 db gclk nfb1 vss sg13_lv_nmos w=0.30u l=0.13u
xmnf1 nfb1 d vss vss sg13_lv_nmos w=0.30u l=0.13u

* pull-down gates: wdata=1 takes BLB low, wdata=0 takes BL low, during wr only
xmpw wrb wr vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u
xmnw wrb wr vss vss sg13_lv_nmos w=0.30u l=0.13u
xmpa1 pa wrb vvdd vvdd sg13_lv_pmos w=0.80u l=0.13u  $ series pull-up of a NOR, twice the NMOS width
xmpa2 gbl d pa vvdd sg13_lv_pmos w=0.80u l=0.13u
xmna1 gbl wrb vss vss sg13_lv_nmos w=0.30u l=0.13u
xmna2 gbl d vss vss sg13_lv_nmos w=0.30u l=0.13u
xmpb1 pb wrb vvdd vvdd sg13_lv_pmos w=0.80u l=0.13u
xmpb2 gblb db pb vvdd sg13_lv_pmos w=0.80u l=0.13u
xmnb1 gblb wrb vss vss sg13_lv_nmos w=0.30u l=0.13u
xmnb2 gblb db vss vss sg13_lv_nmos w=0.30u l=0.13u

* bitline pull-downs and their clamps
xmnbl bl gbl vss vss sg13_lv_nmos w=1.00u l=0.13u    $ about 7 access devices of pull, so the cell sets the write time
xmnblb blb gblb vss vss sg13_lv_nmos w=1.00u l=0.13u
xmcbl gbl iso vss vss sg13_lv_nmos w=0.20u l=0.13u   $ keeps the pull-downs off while vvdd is collapsed
xmcblb gblb iso vss vss sg13_lv_nmos w=0.20u l=0.13u
.ends write_driver
