* sense_amp: latch-type bitline sense amplifier with output latch, one column
.subckt sense_amp bl blb sae iso rdata vvdd vss
* amplifier
* The bitlines drive only the input gates. Once the latch has regenerated, the side at 0 keeps
* its cross-coupled NMOS off, so a bitline change after that cannot flip it.
xmtail tail sae vss vss sg13_lv_nmos w=2.00u l=0.13u   $ sae to rdata 0.55 to 0.85 ns at ss, 100 mV split, 12 mismatch samples
xmin1 xt bl tail vss sg13_lv_nmos w=2.00u l=0.30u      $ large input pair for a low offset
xmin2 xc blb tail vss sg13_lv_nmos w=2.00u l=0.30u
xmlnt outc outt xt vss sg13_lv_nmos w=1.00u l=0.20u      $ latch pair longer than minimum for matching
xmlnc outt outc xc vss sg13_lv_nmos w=1.00u l=0.20u
xmlpt outc outt vvdd vvdd sg13_lv_pmos w=0.80u l=0.20u
xmlpc outt outc vvdd vvdd sg13_lv_pmos w=0.80u l=0.20u

* reset while sae is low
xmrt outt sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u
xmrc outc sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u
xmrxt xt sae vvdd vvdd sg13_lv_pmos w=0.30u l=0.13u    $ inner nodes too, so no decision carries over
xmrxc xc sae vvdd vvdd sg13_lv_pmos w=0.30u l=0.13u

* set and reset detectors
* Low-threshold inverters, so the common-mode dip at the start of regeneration sets neither.
xmpst set outc vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u
xmnst set outc vss vss sg13_lv_nmos w=0.15u l=0.26u
xmprs rst outt vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u
xmnrs rst outt vss vss sg13_lv_nmos w=0.15u l=0.26u

* output latch, reset by iso
xmpq1 pq1 rst vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u
xmpq2 pq2 iso pq1 vvdd sg13_lv_pmos w=0.60u l=0.13u
xmpq3 q qb pq2 vvdd sg13_lv_pmos w=0.60u l=0.13u
xmnq1 q rst vss vss sg13_lv_nmos w=0.30u l=0.13u
xmnq2 q iso vss vss sg13_lv_nmos w=0.30u l=0.13u
xmnq3 q qb vss vss sg13_lv_nmos w=0.30u l=0.13u
xmpb1 pb1 set vvdd vvdd sg13_lv_pmos w=0.60u l=0.13u
xmpb2 qb q pb1 vvdd sg13_lv_pmos w=0.60u l=0.13u
xmnb1 qb set vss vss sg13_lv_nmos w=0.30u l=0.13u
xmnb2 qb q vss vss sg13_lv_nmos w=0.30u l=0.13u

* output
xmpo rdata qb vvdd vvdd sg13_lv_pmos w=1.00u l=0.13u   $ drives the 20 fF output load
xmno rdata qb vss vss sg13_lv_nmos w=0.50u l=0.13u
xmclamp rdata iso vss vss sg13_lv_nmos w=0.30u l=0.13u $ holds rdata low while vvdd is collapsed
.ends sense_amp
