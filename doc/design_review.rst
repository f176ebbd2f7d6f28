Design review
=============

The plan of cam16x16 was reviewed before any circuit was drawn, by readers who had no part in it and who worked
concrete cases through it by hand. A second reading of the plan later added three cases. Every case below held
for the plan as first written, and the design now carries its fix. The last column names the run that shows the
fix and what that run has shown so far, from the CI run of commit 71df586 on the schematic. "Not run" means
exactly that.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result so far
   * - 1
     - A key that changes just after the rising edge swaps SL and SLB mid-search, so back-to-back exact and
       single-bit-miss searches report the next key's result.
     - Serious
     - key, wdata, addr and the enables are captured in latches that close at the rising edge. The benches drive
       inputs 1 ns after each rising edge.
     - macro bench, exact and single-bit-miss searches alternating back to back (function rows): no wrong flag at
       any corner
   * - 2
     - Six actions shared the falling edge, so a bitline or ML precharge could overtake the sense amplifier or the
       flag latch.
     - Serious
     - ML and bitline precharge start from a copy of the falling edge delayed by two kit delay cells. The sense
       amplifier's inputs are gates, so it is isolated once it fires, and the flag latch closes with the search pulse.
     - macro bench at every corner (function rows): no wrong flag or bit. logic_bench checks that pre_b falls at
       least 0.5 ns after clk (0.73 ns at the fast Liberty), and catches the planted fault fault_logic, which
       starts the precharge without the delay, with 306 failures (CI run of commit 2fd236f).
   * - 3
     - ready and the clamps followed the release of pd at the next rising edge, with vvdd half up and the MLs low.
     - Serious
     - The release is sampled at the next falling edge, where ready rises and iso drops with every driver idle.
     - wake bench at every corner (wake and wake_errors rows): no error, release to valid flags in 19.7 to
       20.6 ns
   * - 4
     - The retention operating point of a symmetric cell can be its metastable point, which lifts vvss and the
       retention current far above their limits.
     - Serious
     - The whole-macro decks hold the high node of every cell at vdd with an .ic, because ngspice drops a .nodeset
       once it falls back to gmin stepping. The hold_snm operating point sets the low node of every cell and vvss.
       Each bench fails when any cell's nodes lie closer than half the cell supply at the start.
     - macro, wake, entry and hold_snm benches, and wake_write while it ran (the run fails on an ERROR line):
       every run started with the stored pattern, and the wake run kept every cell at least 525 mV from the separatrix
   * - 5
     - Flag and rdata latches on vvdd power up at random during wake-up and fight their clamps, then show false hits.
     - Serious
     - The latches are reset by iso from the always-on domain, and the outputs are clamped by the same signal.
     - wake bench, flags and rdata sampled before the first search and read (wake_errors row): no error at any
       corner
   * - 6
     - A sequencer clocked in retention draws about twice the retention limit at ff.
     - Serious
     - clk is gated by pd at the input with a static gate, so nothing is clocked in retention.
     - wake bench at ff with the clock running (retention_current row): 0.805 uA, and 1.024 uA with the wider
       header of case 17 (CI run of commit 4ac854a)
   * - 7
     - The whole-macro bench alone would take the whole CI time.
     - Serious
     - The bench is split into macro and wake, each with its own time allowance, and the macro bench's cost was
       measured at tt first.
     - recorded under Run time in the testbench notes: the macro bench took 22.6 minutes of CPU at tt, and the
       whole CI run 35 minutes
   * - 8
     - The entry bench cannot settle in minutes with the clock running, since only array leakage charges vvss.
     - Serious
     - The clock stops after entry, the time step grows, and the run lasts 8 ms. The bench fails when that is less
       than five time constants of vvss.
     - entry bench at every corner (bias_startup row): vvss within 0.08 % of its operating point, after 9.4 time
       constants at ss
   * - 9
     - The footer was sized for a write, but a read of a whole word draws about 1.15 mA through vvss at ff.
     - Serious
     - The footer switch is sized for a whole-word read, and the read SNM bench puts the cell sources on a vvss fed
       through the real footer carrying a word's read current.
     - read_snm bench (read_snm row): 149 mV worst at ff and 1.08 V, with the footer carrying the read current
   * - 10
     - Flags latched by a clock-enabled sense inverter turn to 1 in every read and write cycle.
     - Minor
     - The sense inverter and the flag latch are enabled by the search pulse alone.
     - macro bench, flags checked in read and write cycles too: no wrong flag at any corner
   * - 11
     - Clamps released on the edge that launches the first operation fight their drivers at ss.
     - Minor
     - iso drops at the falling edge, half a period before the first operation.
     - wake bench (wake row): met at every corner
   * - 12
     - With vvdd collapsed, write-driver NMOS pull the bitlines down and access devices leak into them.
     - Minor
     - Bitline precharge is on vdd and held on in retention, so the bitlines stay at vdd.
     - wake bench at ff (retention_current row): 0.805 uA with the bitlines held at vdd, 1.024 uA with the wider
       header of case 17

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result so far
   * - 13
     - With the clock gated low in retention, the release of pd makes a late internal rising edge that can close the
       input latches mid-change and start a stray write.
     - Serious
     - The gated clock is clk OR pd, high in retention, so the release makes no edge. Every operation pulse is
       gated by ready through the input latches, which are held in reset while ready is low.
     - macro bench, whose first operation is a write held from the release, with every cell checked before the
       second write and all 16 words read at the end (wake_first_write row, until commit b1a9e53 from a wake_write
       bench of its own): no error at any corner (CI run of commit e879cc8)
   * - 14
     - A host that waits for ready before raising an enable misses the 40 ns wake-up limit.
     - Serious
     - ready is a handshake. An operation may be held from the release, is ignored while ready is low, and is taken
       at the first rising edge with ready high.
     - wake bench, which holds the search from the release (wake row): first correct flags 20.6 ns after the
       release at worst (ss)
   * - 15
     - No run carries stored data through entry into retention, so a fault in the entry sequence that flips a word
       passes every row.
     - Serious
     - The entry bench compares all 256 cells with the pattern held before pd rose. The pattern has both values in
       every column.
     - entry bench (entry_retained row): no cell flipped at any corner

Review of the first circuit
---------------------------

The first circuit was then read at ss and -20 C (the row_search deck with the flag, the ML, vvdd and the sense
output saved), and the plan was revised and worked through again by hand, first with the strobe as planned and
then with the replica as a seventeenth word row. The cases are numbered on from the ones above. Results are from
the runs named in each row: ``signoff sim`` runs outside CI on the extracted row (``signoff/cam_row.toml`` and
``signoff/cam16x16.toml`` with the drawn row's layout key) unless the row says schematic, and the CI run recorded
in the testbench notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result so far
   * - 16
     - A row that misses in two searches in a row shows a hit. The sense output was cleared at every search while
       the flag latch was open, so every missing row pulsed its flag toward a hit in every search.
     - Serious
     - The flag latches of all 16 rows are opened by one strobe from a replica matchline (spice/ml_strobe.sp and a
       seventeenth cam_row), after the slowest single-bit miss has crossed. The sense inverter of each row is
       clocked by the strobe and feeds the latch, so a flag changes at most once in a search.
     - flag_glitch bench, miss after miss, match after match, miss after match, match after miss and a miss right
       after an iso pulse (flag_glitches row): 0 at every corner on the extracted row (CI run of commit 4ac854a)
   * - 17
     - vvdd droops 113 mV (ss) to 161 mV (ff) at the search-line edge, against 60 mV.
     - Minor
     - The header switch is 90 um, and 6.3 pF of NMOS gate capacitance from vvdd to vss holds vvdd over the edge,
       because the switch alone cannot follow a 50 ps edge (three attempts in the design failures).
     - row_search prints vvdd_droop_mv at every corner and both temperature ends (own row vvdd_droop, at most
       60 mV): 38 to 48 mV, worst at ff and 85 C (CI run of commit 4ac854a), and 50 mV at ff with wcs passives
       (crossings runs)
   * - 18
     - A strobe taken from a sense output with hold and reset is still high at the next rising edge (or set by
       iso), and opens every latch while the rows' sense outputs are cleared.
     - Serious
     - The strobe comes from an unclocked copy of the sense inverter on the replica matchline, with no hold and no
       reset, ANDed with the search pulse. The replica matchline is precharged with the others, so the strobe is
       low from every rising edge until the replica discharges.
     - flag_glitch bench, a search right after an iso pulse: no glitch at any corner. The planted fault that ties
       the strobe gate's replica input high (strobe_without_replica) was caught by strobe_margin (-523 ps at tt),
       both in the CI run of commit 4ac854a. The fault is now aimed at flag_glitches: caught at every corner, 1 to 5
       glitches a corner (CI run of commit e879cc8).
   * - 19
     - With only cam_row drawn, the extracted row would be timed against a schematic replica with an early search
       line.
     - Serious
     - The replica is a second instance of the drawn cam_row, so the benches simulate its extraction too. Its
       search line comes from a copy of sl_driver's output stage with the load of a real column. Only the added
       capacitance and the strobe stage are schematic.
     - strobe bench on two extracted rows (strobe_margin row, every corner since finding 41 of the review below):
       mean less 3 sigma of 20 samples at each corner, 221 ps at tt, 360 at ss, 163 at ff, 244 at sf and 290 at
       fs (CI run of commit e879cc8)
   * - 20
     - A model that integrates one ML and flags at its own crossing is 21 to 30% off the strobed transistors.
     - Serious
     - The model integrates the replica too, and flags at the later of the row's crossing and the strobe.
     - model bench (model_agreement row): 3.1% to 5.6% from the extracted row over the five corners, worst at sf
       (CI run of commit 2fd236f).
   * - 21
     - 20 transient samples a corner test 20 of 512 compare pairs, so a margin of 3 sigma passes most of the time
       while half the macros have a pair slower than their replica.
     - Serious
     - strobe_margin is a statistic, mean less 3 sigma of 20 samples, with the miss on bit 15, the cell farthest
       from the sense.
     - strobe_margin row (cam_row configuration): until commit b1a9e53 it ran at tt alone (220 ps), because the
       row named no corners; now at every corner, mean less 3 sigma of 20 samples at each corner, 221 ps at
       tt, 360 at ss, 163 at ff, 244 at sf and 290 at fs (CI run of commit e879cc8)
   * - 22
     - The CI plan undercounted its core-minutes, and a precharge-delay fault on the function row would rerun five
       whole-macro runs.
     - Serious
     - Every fault is aimed at a short bench: the layout fault at LVS, the strobe fault and the model's circuit
       fault at flag_glitches (at strobe_margin until commit b1a9e53), and the precharge-delay fault at the
       sequencer's self-checking bench.
     - CI wall time recorded in the testbench notes: 50 minutes for commit 2fd236f, with all four faults caught
       (the fault check took 396 s in the cam_row configuration and 17 s in the macro's); in the CI run of commit
       e879cc8 the two circuit
       faults reran flag_glitch at five corners each, 43 to 51 CPU s a run, and all four faults were caught (the
       macro configuration's fault check took 151 s of wall time)
   * - 23
     - Doubling the 33 um header still leaves about 81 mV at ff, and 90 um exceeds the first header budget.
     - Minor
     - The header budget is 0.40 uA. The switch is 90 um and the decoupling carries the edge.
     - wake bench at ff (retention_current row): 1.024 uA (CI run of commit 4ac854a)
   * - 24
     - Under a planted layout fault, signoff reaches only labelled nets, while the benches set and probe the
       storage nodes by name.
     - Minor
     - The storage nodes of every cell are labelled in the top cell of the drawn row (xbit3.q and xbit3.qb, which
       come out as xbit3_q and xbit3_qb in the extracted netlist), and the layout fault is aimed at LVS.
     - fault layout_missing_contact in the cam_row configuration: caught by LVS (CI run of commit 4ac854a)
   * - 25
     - The strobe adds 0.3 to 0.6 ns to the single-bit-miss delay and eats into the 2.0 ns stretch.
     - Minor
     - Accepted: flags that change once are worth it. The delay with and without the strobe is recorded in the
       testbench notes.
     - row_search at ss on the extracted row: 1.95 ns with the strobe and 1.74 ns without it
       (search_delay_stretch, printed)
   * - 26
     - The replica's cells are never written, so an operating point leaves them balanced: tens of microamperes in
       retention and a replica matchline that barely discharges.
     - Serious
     - Every bench gives the replica's cells a stored state by .ic (0x36c9) and its split check covers them. The
       hold_snm operating point holds the replica's 16 cells on vvss beside the 256 of the array.
     - macro, wake, entry, hold_snm, row_search, flag_glitch and strobe benches fail on a split under
       half the supply: none did in the runs above
   * - 27
     - An abutted replica row would tie its search lines to the array's, short SL15 and SLB15, and fight every
       search-line driver.
     - Serious, once the array is drawn
     - The replica row has its own search line (rsl), bitlines at vdd and word line at vss in the array level.
       Drawn, it stands 1.0 um below the last word with column-line segments of its own.
     - LVS of the drawn array in the ``.ci/run`` of commit 0d88691: match. The planted fault that joins the replica's
       SL15 segment to the array's SL15 (array_replica_sl_joined) fails it, with rsl and sl15 shorted.
   * - 28
     - With one replica per 512 compare pairs, a margin whose mean is 3 sigma leaves about 10% of macros with a runt
       pulse toward a hit.
     - Moderate
     - strobe_margin requires mean less 3 sigma of at least 55 ps, so the mean reaches about 4.1 sigma.
     - strobe_margin row (cam_row configuration): at every corner, least 163 ps at ff, mean less 3 sigma of 20
       samples (CI run of commit e879cc8)
   * - 29
     - A single-bit miss from reset moves no flag and leaves no edge to time.
     - Minor
     - row_search searches a matching word before the miss and prints the strobe time (strobe_ns).
     - row_search at every corner

Review of the signed-off macro
------------------------------

Once both configurations signed off, the macro and the plan for the work beyond the specification were reviewed
again. The review numbers its findings from 27, so the numbers below are the review's own and are not those of the
cases 27 to 29 above. Findings 27, 28, 37, 39 and 40 are repaired by the power-down and latch-edge work, and
findings 29 to 33 and 38 by the redrawn row and the drawn array. Results are from the CI run
recorded in the testbench notes (CI run of commit e879cc8) unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result so far
   * - 27
     - pd raised in the middle of the low phase after a write, with the next write already on the pins, passes a
       pulse through the clock gate: at tt all 16 bits of a word were written that the macro never accepted.
     - Serious
     - The pulse gate is an and4 of the gated clock, its copy one delay cell later, pd through an inverter of its
       own and ready_q. A pd edge in the low phase raises the gated clock, but pd's inverter closes the gate one
       gate delay later, well before the delayed copy can open it, so a pd edge can end a pulse but never start
       one. The entry bench now raises pd 5 ns into the low phase after a write, with the next write (word 7,
       every bit inverted) on the pins, and counts every changed word and every pulse after pd.
     - entry_retained, CI run of commit 9509f4f: 0 at every corner (no word changed, no word line, wr or srch above
       half the supply after pd), schematic with extracted rows. logic_bench in the same run raises pd at 14
       moments of a write, a read and an idle cycle with both Liberty corners: no pulse starts after pd.
   * - 28
     - At the falling edge the key latches open while srch is still high, 25 ps (ff) to 62 ps (ss) before the first
       key latch output moves.
     - Moderate
     - gclk is driven from the stretched clock, whose fall follows the delayed copy, so the latches open only
       after the pulses have ended; an inv_4 keeps its rise, which closes the latches, two gates after clk. Setup
       and hold times of 0.5 ns at every corner are in the datasheet.
     - latch_edges (sequencer, one column's drivers, the extracted row with its replica and its word-line
       driver), row latch_edge_margin, at least 300 ps: 514.8, 712.4, 421.7, 602.9 and 681.6 ps at tt, ss, ff,
       sf and fs (CI run of commit 9509f4f), least at ff. logic_bench checks that no input latch is open while a
       pulse is high, with both Liberty corners.
   * - 29
     - 16 drawn rows do not make an array: stacked unmirrored, ml_sense's rails short vvdd to vss; mirrored, 1,432
       rule errors.
     - Serious, for the array
     - The row is redrawn to stack unmirrored at a pitch of 4.7 um, so ml_sense's rails keep 0.8 um from the next
       row's. layout/cam_array.py stacks 16 rows and puts the replica row 1.0 um below the last word, with column
       segments of its own (word line on vss, bitlines on vdd, the search lines of bits 0 to 14 on vss and both of
       bit 15 on rsl). The rails are strapped on Metal4 over the two tap columns.
     - signoff/cam_array.toml in the ``.ci/run`` of commit 0d88691: the drawn array (84.0 um by 80.9 um) has no
       DRC error and matches its schematic in LVS. A patch that draws the replica's SL15 on into the array's
       SL15 (array_replica_sl_joined) fails LVS (rsl and sl15 shorted). Every whole-macro bench runs on the
       array's extraction.
   * - 30
     - The ML and the WL run 0.21 um from the vss rail for 52 um, most of their wiring capacitance.
     - Moderate
     - The vss rail moved up to 0.61 um above the matchline, and the latch, the word line and the rails above it
       moved up by 0.8 um, so the word line keeps 0.62 um from vss and 0.99 um from vvss. The search-gate straps
       moved 0.19 um further from the matchline. The search-line straps (0.86 um of Metal2 at each half cell)
       sit 0.39 um from the next row's vdd rail in the array; they are stubs, not lines that run along a rail,
       and were left there. The Metal4 rail straps of the array keep 0.5 um sideways from the nearest search line on
       Metal3, one level below.
     - Own rows ml_wiring and wl_wiring (cam_row configuration), ``.ci/run`` of commit 0d88691: 16.7 fF on the
       matchline (26.1 before) and 16.4 fF on the word line (23.9 before). search_delay at ss 1.739 ns (1.953
       before) on the extracted row.
   * - 31
     - The straps of q and qb sit under different rails, a 1.2 to 6.1% skew in storage-node capacitance.
     - Minor
     - vvss runs between the q and qb straps, and a stub of qb mirrors the q strap over the bitline contact, so
       both nodes see the same rail and the same bitline. The dummies give the end cells the neighbour that the
       others have.
     - Own row storage_skew (cam_row configuration), ``.ci/run`` of commit 0d88691: 1.78% at worst (bit 0),
       against 6.3% at worst before in the same extraction.
   * - 32
     - The end cells and the cells beside the taps see less diffusion than the others, and the row has no dummy
       gates.
     - Minor
     - A dummy half cell at both ends of the row and on both sides of each tap continues the diffusion of the cell
       beside it as its neighbour would: a compare pair with both gates and its far end on vss, a pull-down and an
       access device with every terminal on vvss, and a pull-up with every terminal on vdd. The compare pairs are
       in the schematic (they never conduct); the others are shorted and LVS drops them.
     - Drawn row: DRC clean and LVS match (``.ci/run`` of commit 0d88691). The compare diffusion of every cell
       now runs 2.34 um from end to end, where the end cells had 1.32 um.
   * - 33
     - The substrate tie nearest to ml_sense leaves LU.b 0.9 um of margin.
     - Minor
     - Two more substrate ties inside ml_sense, one after its middle well tie and one at its end next to the
       array. The own limit of tie_distance is now 15 um.
     - tie_distance, ``.ci/run`` of commit 0d88691: 14.0 um, at the far end of the row beyond bit 15 (19.1 before).
   * - 34
     - CI took about 400 to 450 core-minutes, about 225 minutes on a 2-core machine against CI's 120.
     - Serious
     - A budget of 200 core-minutes, with every bench costed by name in the testbench notes.
     - CI run of commit e879cc8 under GNU time: 250.9 CPU minutes (about 450 before), 34 minutes of wall time on 8
       cores, both configurations SIGNOFF PASS. Not met: 51 minutes over the budget, about 125 minutes on 2
       cores; held open in signoff/pending (ci:cpu_minutes) after four recorded attempts. A second CI run, of
       commit 28c6feb, took 267.6 CPU minutes with the same figures. The CI run of commit 9509f4f, with the
       latch_edges bench added and the entry deck shortened, took 256.3.
   * - 35
     - The plan's named savings (a looser reltol) came to nothing, and its stage table left out hold_snm, read_snm,
       flag_glitch and row_search.
     - Serious
     - wake_write folded into the macro bench's first write; one search a strobe sample; hold_snm's array deck
       trimmed; read_snm counted; every bench costed by name.
     - The same run, CPU by bench in the testbench notes: strobe 17.6 minutes for 100 samples, hold_snm 22.2 for 400
       runs (about 57 before), faults 8.3 (about 57 before), no wake_write.
   * - 36
     - The macro deck's 65 cycles at about 140 timepoints each set a floor of about 22 CPU minutes a run.
     - Moderate
     - No cap on a single run; the macro's budget is 100 core-minutes over five corners. The split into two runs in
       one command bench is left open.
     - The macro bench's five runs took 123.7 CPU minutes (1,377 to 1,548 s a run) in the same run, at the default
       settings, since none of the four settings tried held its figures to 1% (finding 43). Over the 100-minute
       budget; the split into two runs is still open.
   * - 37
     - pd raised 0.5 ns into the high phase of a write cuts wr and the word line while the cells are flipping.
     - Serious
     - Accepted and stated in the datasheet: the word being written when pd rises in the high phase is undefined,
       and every other word is kept. The 3 ns window stays the recommended use.
     - make pd-sweep (outside CI, commit e2f4457, schematic with extracted rows): pd at 0.2, 1 and 5 ns into the high
       phase and 0.2, 5 and 9 ns into the low phase of a write, a read and an idle cycle, at tt and ss. No word
       changed at any of the 36 points but the word written in its own write. One point missed the sweep's
       pulse row: at ss, pd 1 ns into a write, a wr pulse that the clock had launched reached 0.98 V 0.15 ns
       after pd at the pin and wrote nothing; listed in signoff/pending, every point in the testbench notes.
   * - 38
     - At 0.6 um the ML's neighbour still adds about 3.8 fF.
     - Minor
     - Budgets of 18 fF (ML) and 17 fF (WL) as own rows of the cam_row configuration, and 1.75 ns at ss as a goal
       of the design.
     - ``.ci/run`` of commit 0d88691: 16.7 fF and 16.4 fF; search_delay at ss 1.739 ns on the extracted row and
       1.821 ns on the farthest row and bit of the extracted array.
   * - 39
     - gclk taken from the stretched clock closes the latches about 0.75 ns after clk in the slow library, a hold
       time that no document gives.
     - Minor
     - Repaired with 28: gclk's rise, which closes the latches, now comes two gates after clk, and the hold time
       that it sets is in the datasheet.
     - latch_edges, CI run of commit 9509f4f (schematic with the extracted row and replica): a latch closes
       0.207 ns (ff) to 0.468 ns (ss) after clk, inside the 0.5 ns hold time; the inputs move at exactly that hold
       time and no latch takes the next value (edge_errors 0 at every corner).
   * - 40
     - The wake net's inv_1 drives about 0.1 pF, so a pulse gate on wake still passes about 0.25 ns.
     - Minor
     - pd gets an inverter of its own (inv_1, one gate load) in the pulse gate; the footer-loaded wake net no longer
       enters it.
     - logic_bench with the slow Liberty, CI run of commit 9509f4f: the longest pulse after a pd edge is 0.591 ns
       (0.241 ns fast), each a pulse that was already high and that pd ended. The planted fault pulse_gate_on_wake,
       the gate on the wake net, is caught by logic_bench in the same run (6 failures at the fast Liberty corner).
   * - 41
     - strobe_margin named no corners, so its 20 samples ran at tt alone (220 ps), and the row was never shown
       where it is smallest.
     - Serious
     - The row lists all five corners, and each sample is one search from a stored state.
     - strobe_margin, 20 samples at each corner, one search from a stored state each (CI run of commit e879cc8):
       mean less 3 sigma 221 ps at tt, 360 at ss, 163 at ff, 244 at sf and 290 at fs. Met, least at ff.
   * - 42
     - Both circuit faults were aimed at strobe_margin, so each reran the 20-sample strobe bench: about 56 CPU
       minutes.
     - Moderate
     - Both faults aimed at flag_glitches in the macro configuration (five short runs, no samples). glitch_post
       holds the flag to its contract: in a search it changes only from the strobe's rise to one latch delay after
       it, the latch delay being the longest strobe-to-flag delay of a match after a miss in the same run.
     - CI run of commit e879cc8: strobe_without_replica caught by flag_glitches with 1 to 5 glitches a corner and
       fault_circuit_model with 1 at every corner; their ten runs took 8 CPU minutes in all. The model figure that
       fault_circuit_model moves is in the testbench notes.
   * - 43
     - The extracted rows' cost was put at 50% of the macro bench from runs of different designs; run side by side
       it is 13%.
     - Moderate
     - Budget by timepoints, the sentence in the testbench notes corrected, and integration settings of the
       whole-macro decks compared with the default at every corner.
     - The testbench notes now give the review's side-by-side figure (13%). Four integration settings were run beside
       the default at the corners, outside CI: none held every figure to 1% with every run finished (search_power
       +1.49% at sf and +1.03% at ff, wake_ns +1.4% at ss, two runs stopped at ss on ``timestep too small``, one
       unfinished at fs after 62 CPU minutes), so both whole-macro decks keep the default. Not repaired in that
       respect: the settings that the plan counted on are not usable.

Review of the sign-off-cost work
--------------------------------

The commit that landed the sign-off-cost work was rerun on a clean clone by the review, and a reader then compared
the plan for the masked search, the macro bench and the cost with the landed netlists. The review numbers its
findings on from 43. Results are from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result so far
   * - 44
     - CPU minutes belong to the machine, not to the benches: the same decks took 250.9 and 267.6 CPU minutes in
       two of the project's CI runs and 336 in the review's rerun on another machine of the same kind. A 2 ns tmax at the
       default gear and reltol had been run at tt alone.
     - Serious
     - The 2 ns tmax on the macro, wake and latch_edges decks, each judged at every corner beside the default under
       the rule of finding 47. The testbench notes count each bench's whole-macro cycles and timepoints beside its
       CPU. ci:cpu_minutes stays in signoff/pending with the best total.
     - The 2 ns tmax beside the default at every corner (testbench notes, Integration settings; ``signoff sim`` outside
       CI on the circuit of commit 5bdc42b): every judged figure within its floor or 1% and every verdict the
       same, so it is kept on all three decks. Timepoints fell by 11 to 14% on the macro bench, 14 to 16% on
       wake and 10% on latch_edges; CPU by 3.6 to 6.0% on the macro bench and not measurably on wake. The
       ``.ci/run`` of commit f137cdf took 303.0 CPU minutes (48 minutes 31 s of wall time on 8 cores), both
       configurations SIGNOFF PASS, on a day when the benches that the mask did not touch took 1.17 to 1.21 times
       their CPU of the run of commit 9509f4f; the macro's timepoints at tt were 8,115, against 9,269 at 0.5 ns on
       the same circuit. Not met: the budget of 200 stays open in signoff/pending (ci:cpu_minutes) with the best
       total, 250.9. With the drawn array three more attempts were recorded (testbench notes, Cost of the drawn array):
       the strobe bench at reltol 1e-3, not kept (its margin moved 17.7 ps at tt); a 2 ns tmax on row_search and
       on array_search, kept; array_search cut to two searches, kept. The ``.ci/run`` of commit 0d88691 took
       411.3 CPU minutes (63 minutes 7 s on 8 cores), all three configurations SIGNOFF PASS, on a day when the
       untouched hold_snm and read_snm took 1.21 and 1.27 times their CPU of the run of commit f137cdf; the best
       total stays 250.9.
   * - 45
     - Only the first write was checked cell by cell, by the sign of q - qb at one settled moment, which cannot see
       a weak write: the latch regenerates to full rail within a nanosecond of the word line's fall.
     - Moderate
     - The macro bench samples each written word's 16 storage-node splits at the 50% fall of its own word line; a
       split on the wrong side or under half the supply fails, and the least over all 16 writes is the own row
       write_split, at least 50% of the supply at every corner. The settled readback stays.
     - write_split in the ``.ci/run`` of commit f137cdf: 99.251, 99.336, 99.228, 99.408 and 99.141% at tt, ss,
       ff, sf and fs, so every write at every corner leaves its cells near full rail at the fall of its word
       line. No planted fault aims at write_split: a fault
       reruns its row at every corner, and on the macro bench that would cost about as much as the bench.
   * - 46
     - The plan's cost table left out what the next work adds: the mask's latches and gates in all 16 column
       drivers, the latch_edges bench at five corners and the entry bench's write before pd.
     - Moderate
     - The testbench notes cost each of them by name. The masked searches share the latch_edges fixture and deck
       (sequencer, column drivers, three extracted rows and the replica), so they add no deck and no whole-macro
       cycle.
     - The testbench notes give the mask's cost: 18 transistors a column, 288 in the macro, 6.4% of the
       cam16x16 deck's transistors; run side by side at tt with the 0.5 ns tmax, the macro bench took 1,732 CPU s
       against 1,633 before the mask (+6.1%) for 9,269 timepoints against 9,333, and its search power rose from
       176.22 to 180.46 uW. latch_edges grew from 9 cycles and one row to 11 cycles and three rows; in the
       ``.ci/run`` of commit f137cdf its five runs took 12.0 CPU minutes (137 to 154 s a run), against 5.2 in that
       of commit 9509f4f, and the mask's planted fault 11.7 more. The entry bench's write before pd is costed
       there as before.
   * - 47
     - The rule that kept a setting only where every figure of its bench stayed within 1% at every corner could
       not pass by construction: retention_ua sits near the noise floor except at 85 C, and timepoints move by
       design.
     - Moderate
     - A setting is judged bench by bench on the figures that rows judge, at each row's own corners: within 1% of
       the default or within an absolute floor (10 ps, 1 mV, 10 nA), whichever is larger, with every verdict the
       same; counts are not compared.
     - Applied to the 2 ns tmax (row 44): the judged figures are function, wake_first_write and write_split at
       every corner and search_power at tt on the macro bench; wake, wake_errors and wake_separatrix at every
       corner and retention_current at ff on the wake bench; latch_edge_margin and mask_errors at every corner on
       latch_edges. The largest move was wake_ns, 0.07 ns (0.3%) at fs.
