cam16x16 entry bench: active into retention with the clock stopped, vvss against its operating point
.include ../spice/cam16x16.sp

* Whole-macro runs use reltol=1e-3, not the 1e-4 of the block benches. Every figure here is a logic level, a
* time of a nanosecond or more, or an average supply current.
.options reltol=1e-3

* supplies: the macro alone on vsup, the host on vh
vsup vdd 0 {vdd}
vh vh 0 {vdd}

* clock for three cycles, pd up 1 ns after the third rising edge
* v_pd_hold raises pd for the second, 2 ps transient, whose operating point is the retention state.
.include entry_host.inc
v_pd_hold pd_hold 0 dc 0

* macro with a kit inverter and 10 fF on every output
.include cam16x16_dut.inc

* the pattern held before entry
.include cam16x16_pattern.inc

.control
tran 1n 8000u 0 20u
.include cam16x16_split.inc

* vvss time constant, and a run of at least five of them
let vvss_end = v(xdut.vvss)[length(v(xdut.vvss)) - 1]
let vvss_start = v(xdut.vvss)[0]
let vvss_target = vvss_start + 0.632 * (vvss_end - vvss_start)
meas tran settle_at when v(xdut.vvss)=$&vvss_target cross=1
let settle_tau_us = (settle_at - 43e-9) * 1e6
print settle_tau_us
let entry_span_tau = (8000e-6 - 43e-9) / (settle_tau_us * 1e-6)
print entry_span_tau
if entry_span_tau < 5
  echo ERROR: the run ends before five time constants of vvss
end

* cells that lost the pattern
.include entry_retained.inc

* retention operating point against the end of the run
let vdd_now = v(vdd)[0]
alter v_pd_hold dc = $&vdd_now
tran 1p 2p
let vvss_dc = v(xdut.vvss)[0]
let vvss_end = tran1.vvss_end
print vvss_dc
print vvss_end
let settle_error_pct = 100 * abs(vvss_end - vvss_dc) / vvss_dc
print settle_error_pct
.endc
.end
