* sl_driver: key and mask latches and search-line drivers for one column
.subckt sl_driver key mask gclk srch iso sl slb vvdd vss

* clock phases
xmckp gclkb gclk vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u   $ drives four latch enable gates, twice the one-latch load
xmckn gclkb gclk vss vss sg13_lv_nmos w=0.30u l=0.13u     $ half the pull-up, as before

* key inverted for the SL enable
xmkip keyb key vvdd vvdd sg13_lv_pmos w=0.30u l=0.13u     $ drives one gate pair
xmkin keyb key vss vss sg13_lv_nmos w=0.15u l=0.13u       $ minimum

* Enable latches, transparent while gclk is low. Each input stage is a clocked NOR, so the latch holds the
* enable itself (key and not mask, not key and not mask) and srch meets only a two-input gate in the high phase.
* sl_en = NOR(keyb, mask)
xmep1 sl_p1 mask vvdd vvdd sg13_lv_pmos w=0.45u l=0.13u    $ three in series, wider to keep the 0.5 ns setup at ss
xmep2 sl_p2 keyb sl_p1 vvdd sg13_lv_pmos w=0.45u l=0.13u   $ same as the device it is stacked on
xmep3 sl_en gclk sl_p2 vvdd sg13_lv_pmos w=0.45u l=0.13u   $ same as the device it is stacked on
xmen3 sl_en gclkb sl_n vss sg13_lv_nmos w=0.15u l=0.13u    $ minimum
xmen1 sl_n keyb vss vss sg13_lv_nmos w=0.15u l=0.13u       $ minimum
xmen2 sl_n mask vss vss sg13_lv_nmos w=0.15u l=0.13u       $ minimum
xmeip sl_enb sl_en vvdd vvdd sg13_lv_pmos w=0.15u l=0.13u  $ feeds the feedback only
xmein sl_enb sl_en vss vss sg13_lv_nmos w=0.15u l=0.13u    $ minimum
xmefp1 sl_hp sl_enb vvdd vvdd sg13_lv_pmos w=0.15u l=0.13u   $ weak feedback, overwritten by the input stage
xmefp2 sl_en gclkb sl_hp vvdd sg13_lv_pmos w=0.15u l=0.13u   $ minimum
xmefn2 sl_en gclk sl_hn vss sg13_lv_nmos w=0.15u l=0.13u     $ minimum
xmefn1 sl_hn sl_enb vss vss sg13_lv_nmos w=0.15u l=0.13u     $ minimum
xmerst sl_en iso vss vss sg13_lv_nmos w=0.15u l=0.13u   $ clears the enable until ready, so the latch wakes decided; minimum beats the series feedback pull-up

* slb_en = NOR(key, mask)
xmfp1 slb_p1 mask vvdd vvdd sg13_lv_pmos w=0.45u l=0.13u     $ as in the SL latch
xmfp2 slb_p2 key slb_p1 vvdd sg13_lv_pmos w=0.45u l=0.13u    $ as in the SL latch
xmfp3 slb_en gclk slb_p2 vvdd sg13_lv_pmos w=0.45u l=0.13u   $ as in the SL latch
xmfn3 slb_en gclkb slb_n vss sg13_lv_nmos w=0.15u l=0.13u    $ as in the SL latch
xmfn1 slb_n key vss vss sg13_lv_nmos w=0.15u l=0.13u         $ as in the SL latch
xmfn2 slb_n mask vss vss sg13_lv_nmos w=0.15u l=0.13u        $ as in the SL latch
xmfip slb_enb slb_en vvdd vvdd sg13_lv_pmos w=0.15u l=0.13u  $ as in the SL latch
xmfin slb_enb slb_en vss vss sg13_lv_nmos w=0.15u l=0.13u    $ as in the SL latch
xmffp1 slb_hp slb_enb vvdd vvdd sg13_lv_pmos w=0.15u l=0.13u   $ as in the SL latch
xmffp2 slb_en gclkb slb_hp vvdd sg13_lv_pmos w=0.15u l=0.13u   $ as in the SL latch
xmffn2 slb_en gclk slb_hn vss sg13_lv_nmos w=0.15u l=0.13u     $ as in the SL latch
xmffn1 slb_hn slb_enb vss vss sg13_lv_nmos w=0.15u l=0.13u     $ as in the SL latch
xmfrst slb_en iso vss vss sg13_lv_nmos w=0.15u l=0.13u   $ as in the SL latch

* SL = sl_en AND srch
xmatp1 sl_gate sl_en vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u     $ raises the driver gate sl_gate the end of the search
xmatp2 sl_gate srch vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u     $ same as its parallel partner
xmatn2 sl_gate srch sl_stack vss sg13_lv_nmos w=0.80u l=0.13u       $ series pair, wide to drop the driver gate fast
xmatn1 sl_stack sl_en vss vss sg13_lv_nmos w=0.80u l=0.13u      $ same as the device it is stacked on
xmslp sl sl_gate vvdd vvdd sg13_lv_pmos w=2.00u l=0.13u        $ 16 rows of search gates and wire within 0.3 ns sl_gate ss
xmsln sl sl_gate vss vss sg13_lv_nmos w=1.00u l=0.13u          $ half the pull-up, the falling edge is not timed tightly

* SLB = slb_en AND srch
xmafp1 slb_gate slb_en vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u     $ as in the SL half
xmafp2 slb_gate srch vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u     $ as in the SL half
xmafn2 slb_gate srch slb_stack vss sg13_lv_nmos w=0.80u l=0.13u       $ as in the SL half
xmafn1 slb_stack slb_en vss vss sg13_lv_nmos w=0.80u l=0.13u      $ as in the SL half
xmslbp slb slb_gate vvdd vvdd sg13_lv_pmos w=2.00u l=0.13u      $ as in the SL half
xmslbn slb slb_gate vss vss sg13_lv_nmos w=1.00u l=0.13u        $ as in the SL half

* clamps
xmclsl sl iso vss vss sg13_lv_nmos w=0.30u l=0.13u        $ holds SL low only against leakage while vvdd is off
xmclslb slb iso vss vss sg13_lv_nmos w=0.30u l=0.13u      $ as for SL
.ends sl_driver
