* footer: array ground switch with its retention bias device
.subckt footer wake vvss vss

* switch, six repeated 8 um devices
xsw0 vvss wake vss vss sg13_lv_nmos w=8u l=0.13u ng=8  $ 48 um in all: a whole-word read (1.3 mA at ff) lifts vvss under 20 mV
xsw1 vvss wake vss vss sg13_lv_nmos w=8u l=0.13u ng=8
xsw2 vvss wake vss vss sg13_lv_nmos w=8u l=0.13u ng=8
xsw3 vvss wake vss vss sg13_lv_nmos w=8u l=0.13u ng=8
xsw4 vvss wake vss vss sg13_lv_nmos w=8u l=0.13u ng=8
xsw5 vvss wake vss vss sg13_lv_nmos w=8u l=0.13u ng=8

* retention bias
* A diode-connected stack of three short devices sharing one gate. Short channels conduct
* least here (halo), and only they track the array's leakage over corners and temperature.
xbias0 vvss vvss bias1 vss sg13_lv_nmos w=0.45u l=0.13u  $ three in series: vvss 0.25 to 0.39 V over every corner and temperature end, and a vvss sigma of 13 mV against 23 mV for one minimum device
xbias1 bias1 vvss bias2 vss sg13_lv_nmos w=0.45u l=0.13u
xbias2 bias2 vvss vss vss sg13_lv_nmos w=0.45u l=0.13u
.ends footer
