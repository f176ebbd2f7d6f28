cam16x16 pd sweep: pd up at pd_at ns across an idle, write or read cycle, with the next write on the pins
.include ../spice/cam16x16.sp

* reltol=1e-3 as in the other whole-macro decks
.options reltol=1e-3

* supplies: the macro alone on vsup, the host on vh
vsup vdd 0 {vdd}
vh vh 0 {vdd}

* clock at 50 MHz, first rising edge at 2 ns, running to the end
v_clk h_clk 0 pulse(0 {vdd} 2.0n 0.1n 0.1n 9.9n 20.0n)
xh_clk clk h_clk vh 0 sg13g2_buf_8

* pd released at 3 ns and raised again at pd_at, a parameter of the run with no default
v_pd h_pd 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 {pd_at*1n} 0 {pd_at*1n + 0.1n} {vdd})
xh_pd pd h_pd vh 0 sg13g2_buf_2

* host: the write of word 5 held from the release, then the cycle under test at 42 ns (operation 0 idle, 1 write
* of word 9, 2 read of word 9), and the write of word 7 (every bit inverted) on the pins from 43 ns
.include pd_sweep_host.inc
v_operation sweep_operation 0 {operation}

* macro with a kit inverter and 10 fF on every output
.include cam16x16_dut.inc

* the pattern held in retention
.include cam16x16_pattern.inc
.include entry_save.inc
.save v(sweep_operation)

.control
tran 0.05n 102n 0 0.5n
.include cam16x16_split.inc
let timepoints = length(time)
print timepoints

* word lines, wr and srch after pd rose
.include entry_pulses.inc

* Word 9 must hold its new data once the write's pulse has ended at the falling edge (52 ns), and is undefined
* where pd rose in the write's high phase.
let write_cycle = v(sweep_operation)[0] eq 1
let in_high_phase = pd_rise lt 52e-9
let undefined = write_cycle * in_high_phase
let held_new = write_cycle * (1 - in_high_phase)
print undefined
.include pd_sweep_words.inc
print tested_word_bits
.endc
.end
