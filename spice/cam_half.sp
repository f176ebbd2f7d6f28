* cam_half: one side of the 10T NOR CAM cell
.subckt cam_half q qb bl wl ml sl vdd vvss vss

* latch
xpu q qb vdd vdd sg13_lv_pmos w=0.15u l=0.20u   $ long and narrow: low leakage, easy to overwrite
xpd q qb vvss vss sg13_lv_nmos w=0.50u l=0.13u  $ cell ratio 3.3: read SNM at ff and 85 C sets it

* access
xax bl wl q vss sg13_lv_nmos w=0.15u l=0.13u    $ minimum size

* compare pair
xcd ml q mid vss sg13_lv_nmos w=0.30u l=0.13u   $ data gate next to the ML, so mid precharges with it
xcs mid sl vss vss sg13_lv_nmos w=0.30u l=0.13u $ search gate next to vss, source on the true ground
.ends cam_half
