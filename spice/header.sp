* header: periphery supply switch with vvdd decoupling
.subckt header sleep vdd vvdd vss

* switch, six repeated 15 um devices
xsw0 vvdd sleep vdd vdd sg13_lv_pmos w=15u l=0.13u ng=15  $ 90 um in all: 60 mV droop needs about three times the first 33 um, and retention at ff rose 0.22 uA with it
xsw1 vvdd sleep vdd vdd sg13_lv_pmos w=15u l=0.13u ng=15
xsw2 vvdd sleep vdd vdd sg13_lv_pmos w=15u l=0.13u ng=15
xsw3 vvdd sleep vdd vdd sg13_lv_pmos w=15u l=0.13u ng=15
xsw4 vvdd sleep vdd vdd sg13_lv_pmos w=15u l=0.13u ng=15
xsw5 vvdd sleep vdd vdd sg13_lv_pmos w=15u l=0.13u ng=15

* decoupling
* The search-line edge draws about 0.4 pC from vvdd within 50 ps at ff, faster than the switch can
* follow, so the charge must come from local decoupling. Gate capacitance on vvdd to vss packs ten
* times the MIM's capacitance into the area, and collapses with vvdd in retention, so it leaks nothing there.
xdecap0 vss vvdd vss vss sg13_lv_nmos w=40u l=1u ng=8  $ ten of 0.63 pF, 6.3 pF in all, for under 50 mV of droop at ff. 1 um long for a low channel resistance at the edge
xdecap1 vss vvdd vss vss sg13_lv_nmos w=40u l=1u ng=8
xdecap2 vss vvdd vss vss sg13_lv_nmos w=40u l=1u ng=8
xdecap3 vss vvdd vss vss sg13_lv_nmos w=40u l=1u ng=8
xdecap4 vss vvdd vss vss sg13_lv_nmos w=40u l=1u ng=8
xdecap5 vss vvdd vss vss sg13_lv_nmos w=40u l=1u ng=8
xdecap6 vss vvdd vss vss sg13_lv_nmos w=40u l=1u ng=8
xdecap7 vss vvdd vss vss sg13_lv_nmos w=40u l=1u ng=8
xdecap8 vss vvdd vss vss sg13_lv_nmos w=40u l=1u ng=8
xdecap9 vss vvdd vss vss sg13_lv_nmos w=40u l=1u ng=8
xmim vdd vvdd cap_cmim w=26u l=26u  $ 1 pF from vdd, kept from the first cut
.ends header
