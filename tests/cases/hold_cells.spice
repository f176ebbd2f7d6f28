* The cells of bench hold_snm
* cam_half
.subckt cam_half q qb bl wl ml sl vdd vvss vss
xpu q qb vdd vdd sg13_lv_pmos w=0.15u l=0.20u
xpd q qb vvss vss sg13_lv_nmos w=0.50u l=0.13u
xax bl wl q vss sg13_lv_nmos w=0.15u l=0.13u
xcd ml q mid vss sg13_lv_nmos w=0.30u l=0.13u
xcs mid sl vss vss sg13_lv_nmos w=0.30u l=0.13u
.ends cam_half

* footer
.subckt footer wake vvss vss
xsw0 vvss wake vss vss sg13_lv_nmos w=8u l=0.13u ng=8
xsw1 vvss wake vss vss sg13_lv_nmos w=8u l=0.13u ng=8
xsw2 vvss wake vss vss sg13_lv_nmos w=8u l=0.13u ng=8
xsw3 vvss wake vss vss sg13_lv_nmos w=8u l=0.13u ng=8
xsw4 vvss wake vss vss sg13_lv_nmos w=8u l=0.13u ng=8
xsw5 vvss wake vss vss sg13_lv_nmos w=8u l=0.13u ng=8
xbias0 vvss vvss bias1 vss sg13_lv_nmos w=0.45u l=0.13u
xbias1 bias1 vvss bias2 vss sg13_lv_nmos w=0.45u l=0.13u
xbias2 bias2 vvss vss vss sg13_lv_nmos w=0.45u l=0.13u
.ends footer

* bl_precharge
.subckt bl_precharge bl blb pre_b vdd
xmpbl bl pre_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xmpblb blb pre_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xmeq bl pre_b blb vdd sg13_lv_pmos w=0.5u l=0.13u
.ends bl_precharge
