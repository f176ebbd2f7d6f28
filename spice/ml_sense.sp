* ml_sense: matchline precharge, keeper, strobed sense and flag latch
.subckt ml_sense ml pre_b strobe iso match vvdd vss

* precharge
xmpre ml pre_b vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u     $ restores the ML well inside the 9.5 ns precharge window

* keeper
xmkinvp mlb ml vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u     $ raises the trip point, so the keeper lets go early
xmkinvn mlb ml vss vss sg13_lv_nmos w=0.15u l=0.40u       $ long, for the same reason
xmkeep ml mlb vvdd vvdd sg13_lv_pmos w=0.15u l=2.00u      $ long channel keeps it under 10% of one compare path at ss

* strobe phases
xmstbp strobeb strobe vvdd vvdd sg13_lv_pmos w=0.30u l=0.13u $ drives two enable gates only
xmstbn strobeb strobe vss vss sg13_lv_nmos w=0.15u l=0.13u   $ minimum

* clocked sense inverter, transparent while the strobe is high
* The replica opens it once in a search, after the slowest single-bit miss has crossed, so the
* flag moves at most once and never pulses toward a hit.
xmsenp1 sense_p ml vvdd vvdd sg13_lv_pmos w=1.20u l=0.13u      $ strong pull-up sets a high trip point, so a falling ML is seen early
xmsenp2 miss strobeb sense_p vvdd sg13_lv_pmos w=1.20u l=0.13u   $ same as the device it is stacked on
xmsenn2 miss strobe sense_n vss sg13_lv_nmos w=0.30u l=0.13u   $ sets a match after a miss, within the high phase
xmsenn1 sense_n ml vss vss sg13_lv_nmos w=0.15u l=0.40u        $ long and weak, to keep the trip point high

* flag latch, holding while the strobe is low
xmholdinvp held miss vvdd vvdd sg13_lv_pmos w=0.15u l=0.13u $ weak, so the iso reset overpowers it
xmholdinvn held miss vss vss sg13_lv_nmos w=0.15u l=0.13u   $ minimum
xmfbp1 hold_p held vvdd vvdd sg13_lv_pmos w=0.30u l=0.13u      $ feedback only holds the node
xmfbp2 miss strobe hold_p vvdd sg13_lv_pmos w=0.30u l=0.13u      $ same as the device it is stacked on
xmfbn2 miss strobeb hold_n vss sg13_lv_nmos w=0.15u l=0.13u      $ minimum
xmfbn1 hold_n held vss vss sg13_lv_nmos w=0.15u l=0.13u        $ minimum

* reset
xmrst held iso vss vss sg13_lv_nmos w=0.60u l=0.13u       $ four times the hold pull-up, so the reset always wins

* flag driver and clamp
xmoutp match miss vvdd vvdd sg13_lv_pmos w=1.20u l=0.13u  $ raises the 20 fF flag load on a match after a miss
xmoutn match miss vss vss sg13_lv_nmos w=0.80u l=0.13u    $ drops the 20 fF flag load in a few tens of ps on a miss
xmclamp match iso vss vss sg13_lv_nmos w=0.30u l=0.13u    $ holds the flag low only against leakage while vvdd is off
.ends ml_sense
