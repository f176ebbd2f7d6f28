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
     - macro bench at every corner (function rows): no wrong flag or bit. The planted fault without the delay is
       not built yet.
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
     - macro, wake, wake_write, entry and hold_snm benches (the run fails on an ERROR line): every run started
       with the stored pattern, and the wake run kept every cell at least 525 mV from the separatrix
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
     - wake bench at ff with the clock running (retention_current row): 0.805 uA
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
     - wake bench at ff (retention_current row): 0.805 uA with the bitlines held at vdd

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
     - wake_write bench, a write held from the release as the first operation, then all 16 words read
       (wake_first_write row): no error at any corner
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
