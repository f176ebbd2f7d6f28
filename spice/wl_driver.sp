* wl_driver: word-line buffer on vvdd with retention clamp
.subckt wl_driver ws iso wl vvdd vss
xmp1 wlb ws vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u   $ small first stage, light load on the decoder gate
xmn1 wlb ws vss vss sg13_lv_nmos w=0.40u l=0.13u
xmp2 wl wlb vvdd vvdd sg13_lv_pmos w=2.00u l=0.13u   $ 32 access gates and wire: ws to 90% wl in 0.16 ns at sf, -20 C (transient, schematic)
xmn2 wl wlb vss vss sg13_lv_nmos w=0.80u l=0.13u     $ falling edge is less critical, half the pull-up strength
xmclamp wl iso vss vss sg13_lv_nmos w=0.30u l=0.13u  $ only holds wl low while vvdd is collapsed, never fights a drive
.ends wl_driver
