* cam_cell: NOR-type 10T binary CAM cell
* q holds the stored bit. A mismatch (key 1 on stored 0, or key 0 on stored 1) opens one compare pair.
.subckt cam_cell bl blb wl ml sl slb vdd vvss vss
xtrue q qb bl wl ml slb vdd vvss vss cam_half
xcomp qb q blb wl ml sl vdd vvss vss cam_half
.ends cam_cell
