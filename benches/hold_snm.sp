hold_snm: retention operating point of the 256-cell array and the replica row on the footer
* measure/hold_bench.py puts the run's models and cells ahead of this deck, and with them hold_half_high
* and hold_half_low, the run's cam_half for a half whose q is high or low, less its devices that carry no
* current in retention

vdda vdda 0 {vdd}

* retention controls: footer switch off, precharge on
xrwake wake 0 0 rppd w=0.5u l=2u
xrpre preb 0 0 rppd w=0.5u l=2u

* word, match and search lines low
.include hold_snm_ties.inc

* footer, then the bitline precharge and the 17 rows of cells with their nodesets
xfooter wake vvss 0 footer
.include hold_snm_array.inc

.control
op
set filetype=ascii
write retention.raw
.endc

.end
