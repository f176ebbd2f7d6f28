Design failures
===============

Each note gives what failed, why, and what changed. They are in the order in which they were met.

Cell latches left unpowered by a long instance line
---------------------------------------------------

The first whole-macro operating point (wake deck, tt, schematic) put both storage nodes of every cell at about 50 mV, with vvss at 45 mV.
The array level then had 101 ports with vdd near the end, and ngspice turned the node ``vdd`` on that instance
line into a new node named ``{vdd}``, because a parameter of the same name exists. At first the array level was
dropped. Small decks later showed that the length of the line does not matter: ngspice reads a word after the
hundredth of an instance line as a parameter reference (vdd as the 99th port was read as a node, as the 100th
it was not, with lines of 102 and 130 ports). The array level cam_array is back, with its supply and control
ports first, so that vdd stands in the first words of every instance line.

Whole-macro operating point at the metastable point
---------------------------------------------------

The first wake run at tt started with both nodes of every cell at 0.92 V and vvss at 0.60 V, although every storage
node had a ``.nodeset`` from the stored pattern. The operating point of the whole macro does not converge at the
first attempt, and ngspice drops the node sets once it falls back to gmin stepping, so the symmetric cells settle
at their metastable point. The split check of the deck caught it. The whole-macro decks now put an ``.ic`` at vdd
on the high node of every cell, in a transient without ``uic``. The high node sits at vdd in retention anyway, so
the operating point is otherwise free and vvss comes out at the footer's own bias (0.280 V at tt, entry bench
of the CI run of commit 71df586, schematic).

The hold_snm bench met the same fault in a scratch variant that set only the high nodes by ``.nodeset``: at ss and
-20 C one mismatch sample fell back to gmin stepping and all 256 cells went metastable, and the bench failed it.
Its operating point now sets the low node of every cell and vvss by ``.nodeset``. A low node near vvss keeps
its partner's pull-down off, so the high node comes up by itself. In the CI run of commit 71df586, none of the
400 retention operating points (every corner, both temperature ends, 40 samples) fell back to gmin stepping.

Word select glitch at the end of a write
----------------------------------------

In the first sequencer, the input latches opened at the falling edge itself. The address could then start to
change before the word-select gate had closed, and the transistor-level check showed a race that could pulse a
wrong word line at the end of a write. The latches now open on the falling edge delayed by two kit delay cells,
the same edge that starts the precharge, so the enables and the address are steady from before the rising edge
until every pulse has closed.

Footer switch too small for a whole-word read
---------------------------------------------

The plan sized the footer switch at about 35 um for a 20 mV rise of vvss in a whole-word read at ff, from a
word current of about 1.15 mA. The cell as sized was expected to draw more than that at ff, 1.32 V and 85 C, so
the switch was widened to 48 um. No recorded run compares it with a 35 um switch. In the read_snm bench of the CI run of commit 71df586 (schematic, ff at 1.08 V), a word's
read current of 0.87 mA lifts vvss by 15.8 mV, with a peak of 18.9 mV.

Search-line edge droops vvdd beyond its budget
----------------------------------------------

The header was sized at 33 um for a vvdd droop under 60 mV in a search. The search-line edge pulled vvdd down by
113 mV at ss and -20 C and by 161 mV at ff and 85 C, with 1 pF of decoupling in the header (the row_search decks
of the CI run of commit 71df586, run again outside CI with a minimum of vvdd measured, schematic). Sixteen
search-line drivers, and now the replica line, switch about 20 fF each within about 50 ps at ff. That charge
(about 0.4 pC) comes faster than the switch resistance can deliver it, and 1 pF of MIM alone would droop by
0.4 V. Three attempts were recorded, each with the row_search deck through ``signoff sim`` on the schematic with
the replica and the strobe in place (droop is the supply less the least vvdd over the three searches):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Header
     - Droop at ss
     - Droop at ff
   * - 1
     - 90 um switch, 1 pF MIM from vdd
     - 69 mV
     - 96 mV
   * - 2
     - 90 um switch, 1 pF MIM, 3.8 pF of NMOS gate from vvdd to vss
     - 48 mV
     - 60 mV
   * - 3
     - 90 um switch, 1 pF MIM, 6.3 pF of NMOS gate from vvdd to vss
     - not run
     - 47 mV

The third is the design. The gate capacitance packs about ten times the MIM's capacitance into its area, and
it sits on vvdd, so it collapses with vvdd in retention and leaks nothing there. The 90 um switch raised the
retention current at ff from 0.805 uA to 1.024 uA (CI run of commit 4ac854a). With the extracted rows the droop
is 38 to 48 mV, worst at ff and 85 C (CI run of commit 4ac854a), and 50 mV at ff with wcs passives (crossings
runs). The own row vvdd_droop now holds it under 60 mV at every corner.

Measures in control decks reported as failed
--------------------------------------------

The first flag_glitch deck counted its weak cells with ``.meas ... param=`` lines and ran its transient from a
``.control`` block. ngspice computed each value and then reported the measure as failed ("insertnumber: fails"),
so signoff saw no figure (``signoff sim`` at tt, schematic). A deck that runs its analyses from ``.control``
now makes that check in control lines, which print op_split_v and end in an ERROR line on a split under half
the supply. row_search, with no control block, keeps its measures.

Strobe stage slower than planned
--------------------------------

The plan put the strobe no more than 0.3 ns after the typical single-bit miss at ss. In the first strobe bench
(``signoff sim`` outside CI, schematic, ss, 20 samples) the strobe came 0.72 to 0.91 ns after the row's own sense crossing, and the added
replica capacitance of about 7 fF accounted for only 130 ps of it. A probe of one sample showed where it goes:
the replica's sense copy switched 356 ps after its matchline crossed 0.55 V, because a single compare pair at
ss brings the matchline down slowly, and the gate and the driver took about 130 ps each. We dropped the
enable devices from the copy, widened the gate's series pair, and cut the added capacitance to about 2 fF,
which took the mean margin to about 520 ps on the schematic. On the extracted row the margin is 395 to 668 ps at
ss (mean less 3 sigma 360 ps, ``signoff sim`` of the strobe bench, 20 samples). The margin is taken from the
moment the row's matchline passes its sense stage's DC trip point, while a sense stage that sees a slowly falling
matchline switches well after that. The cost in delay is therefore smaller than the margin: the extracted
single-bit-miss delay at ss is 1.95 ns with the strobe and 1.74 ns with the strobe gate's replica input tied
high (row_search through ``signoff sim`` on the cam_row configuration, the planted strobe fault applied to a
copy). That leaves 1.95 ns against the 2.0 ns stretch. A faster strobe needs a sense stage with a higher trip
point on the replica, which would no longer track the rows' own sense over the corners, so it is left as it is.

Drawn cell taller than planned
------------------------------

The plan took the cell pitch as 3.0 um by 2.6 um. The drawn cell is 2.8 um by 3.9 um, because the rails run on
Metal2 beside the matchline and the word line, and the latch's cross-coupling needs room between the PMOS and
NMOS rows. The column lines are about 50% longer than planned. The matchline's own wiring comes out at 26.1 fF
(sum of the capacitors on ml in the netlist of ``signoff extract``), under the 30 fF budget.

Entry run too short at ss
-------------------------

The entry bench first ran for 2 ms after pd rose. At ss and -20 C the array's leakage is so small that vvss
took 789 us to cover 63 % of its rise, so the run ended after 2.5 time constants and the bench failed its own
rule of five (full sign-off run of commit cdc67dd, schematic). The run now lasts 8 ms, which gives 9.4 time
constants at ss (CI run of commit 71df586, schematic),
and the clock stays stopped, so the time step grows and the longer run costs little.

Whole-macro runs timed out at ff and sf
---------------------------------------

In the first full sign-off run (commit cdc67dd, schematic), the macro bench at ff and sf did not finish within its 100 minutes, and the wake
and wake_write benches at ff and sf not within their 30, while tt, ss and fs finished in about 39 minutes for
the macro. The time went into the sparse solver, not into the devices. In an 8 ns start of the wake deck, run outside CI on the schematic, the
matrix factorisation took 2.7 s at tt and 53 s at sf for the same number of iterations. ngspice here defaults to
Sparse 1.3, whose pivot order fills in badly on the whole macro at those corners. Every deck now selects KLU,
which took the same start at sf from 142 s to 39 s.

Sequencer fanout over the kit's limit
-------------------------------------

The first run of the stock OpenROAD flow on cam_ctrl (``python3 flow/run_flow.py``, 2026-12-24) reported a fanout
violation on the ready flop: ready_q drove 11 inputs, and the kit's cells allow 8. The seven input latches took
their reset from it directly. Because every kit cell of the sequencer is kept as written, the flow could not
buffer it. rtl/cam_ctrl.sv now gives the latch resets a buffer of their own (u_latch_reset), and the rerun of the
flow reports no fanout violation. The whole-macro benches of the CI run of commit 2fd236f ran on the changed
netlist and met every row, with the retention current at ff up from 1.024 uA to 1.030 uA.

Model fast where the row sets the delay
---------------------------------------

The real-number model takes the latch delay from a search that misses in every bit, where the matchline is
already low when the strobe opens the latch. With the planted narrow search-line driver, the row's own crossing
comes after the strobe, and the model's single-bit-miss delay came out 25% short of the transistors' at tt (model
bench on a patched copy, extracted row). The clocked sense stage switches more slowly on a matchline that is still
falling. The same effect makes the model 3% to 6% fast for a single-bit miss in the design as it is. It was left
in, because the strobe sets the delay at every corner of the design and the agreement row is met with room.

strobe_margin sampled at the typical corner alone
--------------------------------------------------

strobe_margin was meant for every corner, but its row named none, and the sign-off tool runs a row's samples at
the typical corner unless the row lists its corners. Every CI run up to commit b1a9e53 therefore showed its 20
samples at tt alone (220 ps). Run outside CI on that commit at the other four corners, 20 samples each, the mean
less 3 sigma was 360 ps at ss, 164 at ff, 244 at sf and 290 at fs, so the row had never been shown where it is
smallest. The row now lists all five corners. Each sample is one search from a stored state, so that 100 runs
cost about what 20 sequences did.

Integration settings that moved the macro's figures
----------------------------------------------------

To cut the cost of the whole-macro decks, four integration settings were run beside the default (gear, reltol
1e-3, tmax 0.5 ns) outside CI, with ``signoff sim`` on copies of the decks (extracted rows). The trapezoidal rule
with reltol 2e-3 and a 2 ns tmax halved the macro bench's timepoints, but raised search_power_uw at sf by 1.5%, and
put wake_ns at ss 1.4% later. The trapezoidal rule alone raised search_power_uw at ff by 1.03%. Two settings
stopped the macro bench at ss with ``timestep too small`` on the host's clock buffer (gear with reltol 2e-3 and a
2 ns tmax at 1.113 us, the trapezoidal rule alone at 1.213 us), and gear with reltol 2e-3 alone had not finished
at fs after 62 CPU minutes, 2.5 times the default's run. None was kept, so the decks keep the default, and the
budget of 200 CPU minutes is not met; the testbench notes give the figures side by side and the total.

First-write check that never ended on a short run
-------------------------------------------------

The macro bench's check of the first write looked for the first timepoint at or after 41.5 ns with a loop that
had no other end. A trial of the macro deck's operating point outside CI, with the transient cut to 0.5 ns, ran
that loop for 18 minutes until it was stopped. The loop now ends at the last timepoint, and the deck prints an
ERROR line, which fails the run, when the run ends before 41.5 ns.

Strobe trip point missed in the first interval of its sweep
-----------------------------------------------------------

In the first CI run of the one-search strobe bench (commit b67d40b), sample 11 at sf gave no strobe_margin: the
fine sweep of the trip point found no crossing. The coarse sweep had put the crossing at 0.594 V, so the fine sweep
ran from 0.600 V, and the flag fell between its first two points (0.636 V of flag at 0.600 V, 0.152 V at 0.598 V).
ngspice's measure reported the point as out of the interval. The fine sweep now starts two 2 mV steps above the
coarse point; rerun on that sample's deck outside CI (extracted rows) it found the trip point at 0.5996 V and a
margin of 392 ps.

A pd edge that started a write
------------------------------

The review of the signed-off macro raised pd in the middle of the low phase after a write, with the next write
(word 7, every bit inverted) already on the pins. At tt wr reached 1.218 V for 415 ps and word 7's word line for
352 ps, and all 16 bits of word 7 were written, a write that the macro never accepted; at ss the worst cell kept
only 219 mV of split. The clock inside the sequencer is clk OR pd, so pd rising in the low phase made a rising
edge of it, and clock_active = clock AND ready_q passed a pulse until ready_q, which falls only through the wake
net and the ready flop's reset, came down. The input latches were open in that low phase and held the next write.
Gating the pulse on the wake net instead would not do: it drives the footer's gates and is about 0.45 ns slow in
the slow library, so it would still pass about 0.25 ns. The pulse gate is now an and4 of clock, clock_late (the
clock one delay cell later), pd through an inverter of its own, and ready_q. A pd edge drops that inverter's
output within one gate, before clock_late can follow the pd-made edge, so pd can end a pulse but never start one.
The entry bench now raises pd at that place at every corner and counts every changed word and every pulse above
half the supply after pd (see the testbench notes for the figures).

Latches that opened while the pulses were high
----------------------------------------------

The key latches in sl_driver and the data latches in write_driver are transparent while gclk is low, and gclk was
a buffered copy of the clock. At the falling edge they opened two to four gates before srch, wr and the word line
fell, so srch crossed half the supply only 25 ps (ff), 30 ps (tt) and 62 ps (ss) before the first key latch output
moved, and 20 fF more on srch took 20 ps off. No flag or word was wrong at any corner, but the next key could raise
a search line before the flag latches closed, and new data could pull a bitline under the old word line. gclk is
now an inv_4 on stretch_n, so the drivers' latches open at the delayed falling edge, like the sequencer's own, and
close with stretch, two gates after the clock. The pulses start one delay cell after the clock (clock_late in the pulse
gate), so they rise only after every latch has closed. The latch_edges bench measures both edges at every corner
(see the testbench notes).

A write pulse that pd came too late to stop
-------------------------------------------

The pd sweep (outside CI, commit e2f4457, schematic with extracted rows) raised pd 1 ns after the rising edge of
a write at ss; the timing below is from that run's deck rerun by hand with the gate's nets saved. The delayed clock had opened the
pulse gate 0.4 ns before pd crossed half the supply at the pin, and pd's inverter closed it 0.05 ns after that,
while the gate's output was still rising. The pulse already in the drivers reached wr 0.15 ns after pd at the pin,
to 0.98 V for 0.25 ns; word 9's word line reached 14 mV and no bit of any word changed. The sweep's row pd_pulses
counts every rise after pd at the pin, so it missed at that point. Cause: a pulse launched by the clock takes the
gate and driver delays to reach the array, and pd can only end it from the gate on. Not repaired: the word
concerned is the one being written, which the datasheet gives as undefined when pd rises in the high phase of its
write, and the datasheet now also states that a launched pulse can reach the array. The miss is listed in
signoff/pending and the testbench notes give the timing.

A row generator that ran only as a script
-----------------------------------------

The first ``.ci/run`` of this work (commit e2f4457) ended SIGNOFF FAIL on cam16x16: model_agreement gave no value
at any corner. benches/gen_row_benches.py had started to import Host and wrap from gen_benches by the bare name,
which works when the generator runs as a script from benches/, but the model bench imports it as
benches.gen_row_benches from the project's root, and there the import found no module. The Python tests passed,
because none imported the model bench. The generator now imports its sibling relatively when it is imported as
part of benches, and a test imports measure.model_bench from the root as signoff's command does.

An operating point found only by the transient fallback
-------------------------------------------------------

In the same run signoff noted that latch_edges' operating point at ss had converged only by ngspice's transient
fallback, so a node could float or be unsettled. Run by hand with the deck cut to its operating point, gmin and
source stepping both failed with the .ic lines of the word row and the replica row together, while source
stepping succeeded with either row's lines alone; more iterations, more stepping points, a nodeset on vvss and vvdd, a 1e13 ohm shunt
on every node and reltol at signoff's 1e-4 did not help. With gmin at 1e-13 (ngspice's default is 1e-12) dynamic gmin
stepping converges at all five corners, and margin_ps (schematic with the extracted row and replica) moved from
712.5 ps in the CI run of commit e2f4457 to 712.4 ps in that of commit 9509f4f at ss, and not at all at tt.

Enable latches that woke undecided
----------------------------------

The first run of the latch_edges bench with the mask's latches (``signoff sim`` at fs, schematic with the extracted
row and replica, before commit 496ca79 landed its latch) stopped at 4.01 ns with ngspice's ``timestep too small``,
and the wake bench failed at fs as well. Read from the raw file of a rerun by hand: during the wake-up gclk
is high, so every enable latch holds, and as vvdd ramped from 0.1 to 0.65 V all 32 of them sat at the same
undecided levels (sl_en 0.198 V, its inverse 0.302 V at vvdd 0.658 V), 32 symmetric latches about to resolve
together, which leaves Newton's method near a singular matrix. Cause: the enable latch had no defined state at
power-up. Fix: a minimum NMOS from each enable to vss gated by iso, which is high from pd until ready rises, so
each latch wakes holding a low enable; iso falls a flop delay after the delayed falling edge, while gclk is low
and the input stage drives the latch, so the reset fights the input stage only briefly in the low phase and
touches no setup or hold. Both benches then ran at fs, and latch_edges at all five corners with mask_errors 0.

Two checks under one name
-------------------------

In the first latch_edges deck that benches/gen_row_benches.py wrote with the masked cycles, the check of row 1's
flag in cycle 1 and the check of word 0's flag in cycle 11 were both named flag11, because the name joined the
cycle and the row with nothing between them. Found before the deck was committed. The names now carry the word
(flag1_word1).

Output loads left at the circuit before the mask
------------------------------------------------

The mask's enable latches put 2.1 um of gate a column on gclk, where the key latch had put 0.9 um, and two reset
devices of 0.15 um a column on iso, but flow/cam_ctrl.sdc kept the loads of the drivers before the mask (0.074 pF
on gclk, 0.098 pF on iso). Found while the testbench notes were brought up to date, by adding up the gate widths
on each net of the column drivers. The transistor benches were not touched by it, since they simulate the real
gates, but logic_bench's SDF and the stock flow timed gclk about 30 fF light. Cause: the loads are written by hand
from the blocks' gate widths, and the change to sl_driver did not revisit them. Fix: 0.104 pF on gclk and 0.105 pF
on iso, at the same 1.55 fF per um of gate and 12 fF of wire as the other lines. logic_bench still reported no
failure; its least time from gclk closing the latches to a pulse went from 0.368 to 0.352 ns (fast Liberty) and from
0.885 to 0.845 ns (slow), and the flow's worst slacks did not move (runs by hand before the commit).

Retention that the default gmin held away from its operating point
------------------------------------------------------------------

The first ``.ci/run`` with the mask's latches and their reset devices (commit 439a7ab) ended SIGNOFF FAIL on
cam16x16: the entry bench at fs stopped at 55 us of retention with ngspice's ``timestep too small`` (a step of
2.5e-17 s, trouble reported on a host buffer's internal node), so bias_startup and entry_retained gave no value
there. Rerun by hand with every enable latch node of column 0 saved, nothing in the circuit moved at that moment:
vvdd was falling through 0.09 V as the header stayed off, every enable was held at vss by its reset device, and the
step before was 16 us long. The same run also showed a figure that the missing value had hidden: at ss (-20 C),
vvss ended the 8 ms at 0.142 V against its operating point of 0.310 V, a settle error of 54% against the 10%
allowed, where the ``.ci/run`` of commit 9509f4f, before the mask, had 0.049%. At -20 C and ss the retention
currents are a few picoamperes a device, near the 1e-12 S of ngspice's default gmin across each junction, which
adds a current of the same size as the real ones. Cause, as far as these runs show: the entry deck ran retention
at the default gmin, whose conductance is of the order of the real leakage when cold; with the mask's devices in
the deck the cold retention state moved and the solver stalled at fs, where before the mask neither happened.
Fix: the entry deck runs at gmin 1e-13, as latch_edges does. By hand (``signoff sim`` of the entry bench at
every corner, schematic with extracted rows), every corner then finished, settle error 0.049% at ss and at most
0.0012% elsewhere, entry_retained 0 everywhere; at ss, gmin 1e-14 gave the same
vvss to 0.01 mV (settle error 0.049%), so the figure no longer rests on gmin.

Dummy gates with both ends on the matchline
-------------------------------------------

The first dummies of the redrawn row continued the matchline diffusion at the row's ends and beside the taps with
two gates on vss and both their ends strapped to ml, so that each would be a shorted device. LVS does not drop a
device whose gate is on another net, so they went into the schematic as twelve devices from ml to ml. In the
extraction, Magic then gave one of them 4.8 um2 of source diffusion and 62 um of perimeter, where a compare
drain has 0.057 um2, and the single-bit-miss delay at ss on the extracted row
(row_search, ``signoff sim`` by hand) rose from 1.953 to 2.007 ns although the matchline's wiring had fallen
from 26.1 to 17.3 fF, over the 2.0 ns stretch. Found by comparing that run with the same bench on the previous
commit, then reading the extracted devices on ml. Cause: a device with its source and drain on one net. Fix: each
dummy is a compare pair that never conducts, both gates on vss and its far end on vss, as in the cell, so no device
has both ends on ml and every compare drain on the matchline is extracted at 0.057 um2 again. The delay at ss became
1.739 ns.

The kit's well tap in the next row's way
----------------------------------------

The first drawing of the array had 120 NBL.e errors (nBuLay at least 1.0 um from unrelated N+ active) and 102
each of V2.b and V3.b. The kit's ntap1 PCell draws a square of nBuLay reaching 0.24 um past the tap, and the
rows stacked at their pitch put the next row's compare diffusion 0.64 um from it; the row on its own had nothing
there. The vias were a slip: the two vias of each strap crossing were 0.21 um apart against 0.22. Found by the
array's first DRC run. Fix: the tap column places a copy of ntap1 without its nBuLay, which the tap does not need,
and the strap vias sit 0.42 um apart. The array then had no DRC error.

Retention at ss settling slower than the entry run
--------------------------------------------------

The first ``.ci/run`` with the extracted array (commit 008e1b0) ended SIGNOFF FAIL on cam16x16: at ss the entry
bench found a vvss time constant of 1,682 us, so its 8 ms run covered 4.76 of them against the five that the deck
asks before it prints bias_startup, and bias_startup and entry_retained gave no value there. vvss itself had
settled (0.071% off its operating point at the end) and no word changed. Cause, as far as these runs show: vvss
in retention is charged only by the array's leakage, a few picoamperes a device at ss and -20 C, and the drawn
array hangs more on vvss than the 17 extracted rows did (the Metal4 straps and the latch-row dummies, whose
diffusion sits on vvss). The time constant of the earlier runs was not recorded, so how much it grew is not known.
Fix: the entry run lasts 12 ms. By hand at ss (``signoff sim``, extracted array) that is 7.13 time constants
(1,684 us), with a settle error of 0.012%, no word changed and 924 timepoints against 724.

A test that pinned the entry run's length
-----------------------------------------

The ``.ci/run`` of commit 644c13c, which lengthened the entry run to 12 ms, stopped in the Python tests before any
simulation: tests/test_benches.py looked for the span computed from ``8000e-6``, the old end of the run. Cause: the
test held the deck's end time as a number, where it meant to hold that the span of time constants is counted from
pd's edge to the run's end. Fix: the test now checks that the span starts at pd's edge and ends at the ``tran``
card's own stop time, whatever that is (commit 0d88691).
