cam16x16 entry bench: from retention, a write, pd up in the next low phase with a write on the pins, vvss settling
.include ../spice/cam16x16.sp

* Whole-macro runs use reltol=1e-3, not the 1e-4 of the block benches. Every figure here is a logic level, a
* time of a nanosecond or more, or an average supply current. At fs, with the enable latches' reset devices in
* the column drivers, ngspice stopped at 55 us of retention with a step of 2.5e-17 s, as vvdd fell through 0.1 V
* (trouble reported on a host buffer's internal node), and at ss (-20 C), where the retention currents are of
* the order of the default gmin's, vvss ended 54% off its operating point. A gmin of 1e-13 (default 1e-12) lets
* fs run and gives ss the same vvss as 1e-14; the latch_edges deck runs at 1e-13 too.
.options reltol=1e-3 gmin=1e-13

* supplies: the macro alone on vsup, the host on vh
vsup vdd 0 {vdd}
vh vh 0 {vdd}

* host: pd released at 3 ns with the write of word 5 held, the write of word 7 (every bit inverted) on the pins
* from 23 ns, pd up at 37 ns, the clock stopped after 52 ns
.include entry_host.inc

* macro with a kit inverter and 10 fF on every output
.include cam16x16_dut.inc

* the pattern held in retention
.include cam16x16_pattern.inc
.include entry_save.inc

.control
tran 1n 12000u 0 20u
.include cam16x16_split.inc
let timepoints = length(time)
print timepoints

* The operating point has pd high and the clock low, so it is the retention state that vvss must return to.
let vvss_dc = v(xdut.vvss)[0]

* vvss time constant from the pd edge, and a run of at least five of them
meas tran vvss_start find v(xdut.vvss) at=37n
let vvss_end = v(xdut.vvss)[length(v(xdut.vvss)) - 1]
let vvss_target = vvss_start + 0.632 * (vvss_end - vvss_start)
meas tran settle_at when v(xdut.vvss)=$&vvss_target cross=1 td=37n
let settle_tau_us = (settle_at - 37e-9) * 1e6
print settle_tau_us
let entry_span_tau = (12000e-6 - 37e-9) / (settle_tau_us * 1e-6)
print entry_span_tau
if entry_span_tau < 5
  echo ERROR: the run ends before five time constants of vvss
end

* retention operating point against the end of the run
print vvss_dc
print vvss_end
let settle_error_pct = 100 * abs(vvss_end - vvss_dc) / vvss_dc
print settle_error_pct

* words that lost the pattern, and pulses that started after pd rose
.include entry_retained.inc
.include entry_pulses.inc
let errors = changed_words + pulses
print errors
.endc
.end
