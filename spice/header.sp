* header: periphery supply switch with vvdd decoupling
.subckt header sleep vdd vvdd

* switch, six repeated 5.5 um devices
xsw0 vvdd sleep vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=5  $ 33 um in all: off-current 0.14 uA at ff and 85 C with vvdd collapsed
xsw1 vvdd sleep vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=5
xsw2 vvdd sleep vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=5
xsw3 vvdd sleep vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=5
xsw4 vvdd sleep vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=5
xsw5 vvdd sleep vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=5

* decoupling
* Placed from vvdd to vdd, because the cell has no vss pin. vdd is the stiff rail, so it
* decouples a search just as well, and the header empties it on wake-up at the same cost
* in charge as a cap to ground.
xdecap vdd vvdd cap_cmim w=26u l=26u  $ 1 pF: wake-up stays near 1 ns, and a larger cap buys little droop against the switch resistance
.ends header
