* sl_driver: key latch and search-line drivers for one column
.subckt sl_driver key gclk srch iso sl slb vvdd vss

* clock phases
xmckp gclkb gclk vvdd vvdd sg13_lv_pmos w=0.30u l=0.13u   $ drives two latch enable gates only
xmckn gclkb gclk vss vss sg13_lv_nmos w=0.15u l=0.13u     $ minimum

* key latch, transparent while gclk is low
xmdp1 in_p key vvdd vvdd sg13_lv_pmos w=0.30u l=0.13u       $ the latch has the whole low phase to settle
xmdp2 keyb gclk in_p vvdd sg13_lv_pmos w=0.30u l=0.13u      $ same as the device it is stacked on
xmdn2 keyb gclkb in_n vss sg13_lv_nmos w=0.15u l=0.13u      $ minimum
xmdn1 in_n key vss vss sg13_lv_nmos w=0.15u l=0.13u         $ minimum
xmkp key_held keyb vvdd vvdd sg13_lv_pmos w=0.30u l=0.13u     $ drives one gate pair and the feedback
xmkn key_held keyb vss vss sg13_lv_nmos w=0.15u l=0.13u       $ minimum
xmfp1 hold_p key_held vvdd vvdd sg13_lv_pmos w=0.15u l=0.13u      $ weak feedback, overwritten by the input stage
xmfp2 keyb gclkb hold_p vvdd sg13_lv_pmos w=0.15u l=0.13u     $ minimum
xmfn2 keyb gclk hold_n vss sg13_lv_nmos w=0.15u l=0.13u       $ minimum
xmfn1 hold_n key_held vss vss sg13_lv_nmos w=0.15u l=0.13u        $ minimum

* SL = key AND srch
xmatp1 sl_gate key_held vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u     $ raises the driver gate sl_gate the end of the search
xmatp2 sl_gate srch vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u     $ same as its parallel partner
xmatn2 sl_gate srch sl_stack vss sg13_lv_nmos w=0.80u l=0.13u       $ series pair, wide to drop the driver gate fast
xmatn1 sl_stack key_held vss vss sg13_lv_nmos w=0.80u l=0.13u      $ same as the device it is stacked on
xmslp sl sl_gate vvdd vvdd sg13_lv_pmos w=2.00u l=0.13u        $ 16 rows of search gates and wire within 0.3 ns sl_gate ss
xmsln sl sl_gate vss vss sg13_lv_nmos w=1.00u l=0.13u          $ half the pull-up, the falling edge is not timed tightly

* SLB = NOT key AND srch
xmafp1 slb_gate keyb vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u     $ as in the SL half
xmafp2 slb_gate srch vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u     $ as in the SL half
xmafn2 slb_gate srch slb_stack vss sg13_lv_nmos w=0.80u l=0.13u       $ as in the SL half
xmafn1 slb_stack keyb vss vss sg13_lv_nmos w=0.80u l=0.13u      $ as in the SL half
xmslbp slb slb_gate vvdd vvdd sg13_lv_pmos w=2.00u l=0.13u      $ as in the SL half
xmslbn slb slb_gate vss vss sg13_lv_nmos w=1.00u l=0.13u        $ as in the SL half

* clamps
xmclsl sl iso vss vss sg13_lv_nmos w=0.30u l=0.13u        $ holds SL low only against leakage while vvdd is off
xmclslb slb iso vss vss sg13_lv_nmos w=0.30u l=0.13u      $ as for SL
.ends sl_driver
