* ml_strobe: replica search line and the flag strobe taken from the replica matchline
.subckt ml_strobe srch iso rsl rml strobe vvdd vss

* replica search-line driver
* A copy of sl_driver's output stage with its key held high, so rsl rises with every search
* line of the array and with the same edge.
xmatp1 rsl_gate vvdd vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u   $ as in sl_driver, gate held off
xmatp2 rsl_gate srch vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u   $ as in sl_driver
xmatn2 rsl_gate srch rsl_stack vss sg13_lv_nmos w=0.80u l=0.13u $ as in sl_driver
xmatn1 rsl_stack vvdd vss vss sg13_lv_nmos w=0.80u l=0.13u    $ as in sl_driver, gate held on
xmrslp rsl rsl_gate vvdd vvdd sg13_lv_pmos w=2.00u l=0.13u    $ as in sl_driver
xmrsln rsl rsl_gate vss vss sg13_lv_nmos w=1.00u l=0.13u      $ as in sl_driver

* column load of the replica search line
* The replica row carries two search gates on rsl. Fourteen more, and the wire of the fifteen
* other rows and of the driver, give it the load of a real search line.
xmld0 vss rsl vss vss sg13_lv_nmos w=0.30u l=0.13u   $ one search gate of the cell
xmld1 vss rsl vss vss sg13_lv_nmos w=0.30u l=0.13u
xmld2 vss rsl vss vss sg13_lv_nmos w=0.30u l=0.13u
xmld3 vss rsl vss vss sg13_lv_nmos w=0.30u l=0.13u
xmld4 vss rsl vss vss sg13_lv_nmos w=0.30u l=0.13u
xmld5 vss rsl vss vss sg13_lv_nmos w=0.30u l=0.13u
xmld6 vss rsl vss vss sg13_lv_nmos w=0.30u l=0.13u
xmld7 vss rsl vss vss sg13_lv_nmos w=0.30u l=0.13u
xmld8 vss rsl vss vss sg13_lv_nmos w=0.30u l=0.13u
xmld9 vss rsl vss vss sg13_lv_nmos w=0.30u l=0.13u
xmld10 vss rsl vss vss sg13_lv_nmos w=0.30u l=0.13u
xmld11 vss rsl vss vss sg13_lv_nmos w=0.30u l=0.13u
xmld12 vss rsl vss vss sg13_lv_nmos w=0.30u l=0.13u
xmld13 vss rsl vss vss sg13_lv_nmos w=0.30u l=0.13u
xcrsl rsl vss cparasitic c=10f                        $ 15 rows of column wire and 10 um to the driver, 0.2 fF/um

* replica matchline load
xmcap vss rml vss vss sg13_lv_nmos w=0.50u l=0.30u    $ about 2 fF of gate, so the replica matchline alone falls later than a real single-bit miss

* sense stage, an unclocked copy of ml_sense's
* It has no enable devices, no hold and no reset: the strobe must be low from every rising edge
* until the replica discharges. Its delay and the gate's add to the margin that the replica's
* slower matchline gives.
xmrsp rmiss rml vvdd vvdd sg13_lv_pmos w=1.20u l=0.13u   $ as in ml_sense
xmrsn rmiss rml vss vss sg13_lv_nmos w=0.15u l=0.40u     $ as in ml_sense

* strobe = replica miss AND srch
xmnap1 strobe_n rmiss vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u   $ rmiss drives this pair alone
xmnap2 strobe_n srch vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u    $ pulls the strobe down at the falling edge
xmnan2 strobe_n rmiss nand_stack vss sg13_lv_nmos w=1.60u l=0.13u $ series pair on the timed edge, wide for the slow rmiss edge
xmnan1 nand_stack srch vss vss sg13_lv_nmos w=1.60u l=0.13u    $ same as the device it is stacked on

* strobe driver
xmdrvp strobe strobe_n vvdd vvdd sg13_lv_pmos w=3.00u l=0.13u  $ 16 flag latches and about 50 um of wire
xmdrvn strobe strobe_n vss vss sg13_lv_nmos w=1.50u l=0.13u    $ half the pull-up, the falling edge closes the latches

* clamps
xmclrsl rsl iso vss vss sg13_lv_nmos w=0.30u l=0.13u     $ holds rsl low only against leakage while vvdd is off
xmclstb strobe iso vss vss sg13_lv_nmos w=0.30u l=0.13u  $ keeps every flag latch closed while vvdd is off
.ends ml_strobe
