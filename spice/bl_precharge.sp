* bl_precharge: bitline precharge and equaliser on the always-on supply
.subckt bl_precharge bl blb pre_b vdd
xmpbl bl pre_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u   $ restores the bitline inside the low phase
xmpblb blb pre_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xmeq bl pre_b blb vdd sg13_lv_pmos w=0.5u l=0.13u    $ equaliser, half size: it only trims the last few mV
.ends bl_precharge
