Testbenches
===========

Every bench is an ngspice deck in benches/, or a command bench that writes its decks from one in benches/. The
project's sign-off tool runs it at each corner that its rows name, with the kit's models, the corner's supply and
temperature, and the schematic of every leaf block. Each deck is written by hand, under 200 lines, and states its
test: the title, the includes, the sources that matter and the measures. What is long and regular is generated
into include files beside it, each saying in its first line that it is generated and by what:
benches/gen_benches.py writes the whole-macro decks' host stimulus, device under test, stored pattern, operating
point check and cell checks (cam16x16_*.inc, macro_*.inc, wake_*.inc, entry_*.inc, and pd_sweep_*.inc for the pd
sweep outside CI) and the checks that their post script reads (benches/NAME.checks.json);
benches/gen_row_benches.py writes the word-row decks' fixture and keys (row_fixture*.inc, row_search_*.inc,
flag_glitch_keys.inc, strobe_keys.inc), flag_glitch's checks and latch_edges' host, fixture and measures
(latch_edges_*.inc); benches/gen_array_bench.py writes array_search's fixture, keys, stored words and checks
(array_search_*.inc); and
benches/gen_hold_snm.py writes hold_snm's line ties and array (hold_snm_*.inc). ``make generated`` rebuilds them
all and fails if any differs from the committed copy, and tests/test_benches.py holds every deck under 200 lines
and every include to its first line.

Three configurations judge the benches. signoff/cam16x16.toml holds every locked row of the macro. It lists the
leaf blocks as schematics and the drawn word row and array by their layouts, so every whole-macro bench simulates
the array's extracted netlist (capacitance only) and every bench that holds a row alone, the replica included,
the row's. signoff/cam_row.toml judges the drawn row itself: DRC, LVS and extraction, the search delay and the
strobe margin on the extracted rows, the layout rules and the wiring of its matchline, word line and storage nodes.
signoff/cam_array.toml judges the drawn array: DRC, LVS and extraction, and the single-bit-miss delay on its
farthest row and bit; its limits file is the project's own, with the locked corners. In the row and array benches
the blocks around them (search-line drivers, bitline precharge, header, footer and ml_strobe) are schematics that
the decks include themselves.

Host and loads
--------------

The whole-macro decks drive every input from a PWL source with 100 ps edges through a kit buffer
(sg13g2_buf_2, sg13g2_buf_8 for the clock) on a host supply of its own, so the macro's supply current is its
own. An input for a cycle changes 1 ns after the previous rising edge, as a host register's output would. Every
output drives a kit inverter and 10 fF of wire. The clock runs at 50 MHz, with its first rising edge at 2 ns.

Each whole-macro deck starts from an operating point that holds a stored pattern. The pattern is set with an
``.ic`` on the high node of every cell, at vdd, in a transient without ``uic``. We tried ``.nodeset`` first, but
ngspice drops it once it falls back to gmin stepping, and the symmetric cells then sit at their metastable point
(both nodes near 0.9 V and vvss near 0.6 V in the first wake run at tt, schematic). The high node's own level is vdd, so holding it there changes
nothing in the operating point, and the low node is left free to settle at vvss. The deck fails with an ERROR line
when any cell's nodes lie closer than half the cell supply at the start.

The whole-macro decks run at ngspice's default reltol of 1e-3 rather than the 1e-4 that the configuration sets
for the block benches. In a 100 ns trial of the wake deck at tt, run outside CI on the schematic, this took the active cycles from about 280 to
about 135 accepted timepoints a cycle and halved the CPU time. Their figures are logic levels, times of a
nanosecond or more and averages of supply current.

Every deck runs with the KLU sparse solver (the ``klu`` option in the configuration). The ngspice build on
this machine defaults to its older Sparse 1.3 solver, whose factorisation of the whole macro grew about twentyfold
at the corners with fast PMOS (ff and sf). In an 8 ns start of the wake deck at sf, run outside CI on the schematic, the same 467 iterations took
142 s with Sparse 1.3 and 39 s with KLU.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Bench
     - What it runs
     - Figures
   * - macro
     - From retention with an old pattern: release 1 ns after the first rising edge, 16 writes of a new pattern,
       then for each word a single-bit-miss search followed by an exact search (32 searches back to back), then
       16 reads. Every flag, rdata bit and ready is checked twice in every cycle, also in write and read cycles.
       The first write, to word 0, is held from the release, and every cell of the array and the replica is
       compared at 41.5 ns, before the second write, with word 0's new value and the other words' old ones.
       Every write's 16 storage-node splits are sampled at the 50% fall of its own word line. The searches are
       plain: the mask pins are tied low.
     - errors, first_write_errors (cells wrong after the write held from the release), write_split_pct (the least
       split of any written cell towards its new value at the fall of its word line, in percent of the supply;
       under 50, or a cell on the wrong side, fails the write_split row), search_power_uw (over the 32 search
       cycles), op_split_v, timepoints
   * - wake
     - Retention with the clock running for three cycles, release 1 ns after a rising edge with a search held from
       the release, then 16 reads.
     - retention_ua (two retention cycles), errors (flags and rdata before and after the search, the search, the
       reads), wake_ns (release to the last settling of any flag of the first search), separation_mv, timepoints
   * - entry
     - From retention with the old pattern: release 1 ns after the first rising edge with a write of word 5 held,
       the write of word 7 (every bit of its stored value inverted) on the pins from 1 ns after the next rising
       edge, and pd raised 5 ns after the write's falling edge, in the middle of the low phase. The clock stops
       at the end of the next high phase and the run lasts 12 ms. The operating point, with pd high and the
       clock low, is the retention state that vvss must return to. gmin is 1e-13, a tenth of ngspice's
       default, because the default's conductance is of the order of the cold retention currents (see the
       design failures).
     - entry_retained's errors: changed_words (words off the pattern held before pd rose, word 5 new, the
       replica as a seventeenth word) plus pulses (rises of any word line, wr or srch through half the supply
       after pd rose at the pin); settle_error_pct (vvss at the end against that operating point),
       settle_tau_us, entry_span_tau (the run fails under 5), least_split_mv, the peak of every word line, wr
       and srch after pd, timepoints
   * - latch_edges
     - The sequencer, header and footer, the 16 sl_drivers (with the mask) and write_drivers with lumped loads for
       the other rows, one extracted word row with its wl_driver and bitline precharge, two more extracted rows
       that hold fixed words, and the extracted replica row with ml_strobe. From retention, release with a search
       held (low byte masked), then write, search (hit), search (miss on every bit), write of every bit inverted,
       search (hit), search with every bit masked, search with bit 0 alone compared (a miss in row 1) and read,
       each cycle's inputs arriving 0.5 ns after the previous rising edge (the hold time) as the complement of
       the current ones, mask included. Then a write of every other bit inverted and a search with the high byte
       masked, whose inputs arrive 0.5 ns before their rising edge (the setup time), with the complement of the
       previous inputs and the previous operation standing until then. 11 cycles, 240 ns.
     - margin_ps (the least, over all eleven cycles, of the last latch closing to the first pulse at half supply,
       and of the last pulse falling through half supply to the first key, mask or data latch output of column 0
       moving; divided by zero when a cell or a flag of a plain search is wrong), rise_margin_ps,
       fall_margin_ps, edge_errors, mask_errors (flags of the three rows on the wrong side in the four masked
       searches), close_after_clk_ns (latest latch closing after clk), host_hold_ns, setup_slack_ns (latch
       closing less the setup cycles' inputs reaching the latch outputs), dq_ns (pin to latch output with the
       latch open), flag_after_clk_ns
   * - row_search
     - One extracted word row with its 16 search-line drivers, the load of 15 more rows on every search line, the
       replica row (also extracted) and ml_strobe. Exact match, single-bit miss on bit 12, exact match, then a
       cycle with no operation while the key changes.
     - sbm_delay_ns (search-line edge at 50% to the falling flag at 50%), strobe_ns (the same edge to the strobe),
       vvdd_droop_mv (supply less the least vvdd over the three searches), row_errors
   * - flag_glitch
     - The row_search fixture without mismatch: exact, exact, miss on bit 15, miss on bit 0, exact, an iso pulse in
       the low phase of a cycle with no operation, miss on bit 15, exact, exact, 175 ns in all. measure/glitch_post.py
       holds the flag to its contract: in a search it may change once, and only from the strobe's rise to one latch
       delay after it, where the latch delay is the longest strobe-to-flag delay of a match after a miss in the
       same run (a matching row's matchline never falls, so the latch alone sets it). Outside a search the
       cycle's one expected change, or none, may come anywhere.
     - flag_glitches (crossings where the flag must hold, or outside that window), flag_errors (cycles that end on
       the wrong side), latch_delay_ps, change_delay_ps (the latest first change after a strobe)
   * - strobe
     - The row_search fixture with mismatch and one search from the stored words, a single-bit miss on bit 15, the
       cell farthest from the sense, with the key on the pins from the start and the rising edge at 1 ns. The
       operating point holds the precharged matchlines, and an iso pulse at the start clears the flag latches.
       After the 5 ns transient, two DC sweeps with the row's matchline and the strobe forced through resistors
       (open during the transient) find the matchline voltage at which the row's own flag falls through half the
       supply: 40 mV steps to find the step that holds it, then 2 mV steps across that one, from two steps above it.
     - margin_ps (strobe at half the supply less the row's matchline crossing of that trip point), strobe_ns,
       sense_ns, trip_v
   * - array_search
     - The extracted array with its 16 search-line drivers, bitline precharge on every column, header, footer and
       ml_strobe, word lines low, every row and the replica holding a stored word. Row 15 holds 0x5a3c and row 14
       the miss key 0xda3c, so row 14's matchline stays high beside row 15's falling one. An exact search, then a
       single-bit miss on bit 15 of row 15, the bit farthest from the drivers and from the sense; the run stops
       at the end of the miss's high phase, 50 ns in all.
     - sbm_delay_ns (sl15 at 50% at the array's edge to match15 falling through 50%), strobe_ns, vvdd_droop_mv,
       row_errors (all 16 flags at the end of every cycle), weak_cells
   * - row_wiring
     - A command bench, layout/wiring.py on the extracted netlist of the drawn row, once for all corners.
     - ml_wiring_fF and wl_wiring_fF (sum of the extracted capacitors on the net), storage_skew_pct (the largest
       difference between a cell's q and qb capacitance, in percent of the smaller)
   * - layout_rules
     - A command bench, layout/rules.py on the drawn row's GDS with KLayout's Python module, once for all corners.
     - tie_distance_um (farthest point of N+ active outside NWell from a substrate tie, LU.b),
       spacing_margin_um (least space beside wide metal less the space required, over every metal layer)
   * - hold_snm
     - A command bench (measure/hold_bench.py) of two ngspice runs in sequence. The first finds the retention
       operating point of the 256 cells and the replica row's 16 with the footer and bitline precharge
       (benches/hold_snm.sp). The second sweeps the butterfly and N-curve of two cell halves with their sources at
       the vvss found. The halves draw their own mismatch. Splitting the runs keeps the sweeps from solving the
       whole array at every point. In the array the match and search lines sit at 0 V, so the search devices of
       every half and the data device of every half whose q is low have all their terminals at 0 V or their gate
       at vvss with no drain-source voltage; the array's halves leave those 816 of 2,777 transistors out, each
       replaced by a 1e-18 F capacitor that takes the same 24 mismatch draws, so every other device draws what it
       does in the whole cell.
     - hold_snm_mv, hold_svnm_mv, hold_sinm_ua, retention_vvss_v
   * - read_snm
     - Two cell halves with the word line on and the bitlines at vdd, their sources on a vvss fed through the real
       footer that carries a whole word's read current.
     - read_snm_mv, read_svnm_mv, read_sinm_ua
   * - model
     - A command bench (measure/model_bench.py) of three ngspice runs and one Icarus run at the corner. The first
       ngspice run sweeps both matchlines and the missing bit's search line, the second runs searches that miss in
       16, 2 and 4 bits, and these give the parameters of rtl/cam_model.sv. The model then runs in Icarus
       (benches/model_bench.sv), and the third ngspice run is the row_search deck itself.
     - delay_error_pct, sbm_delay_ns (row_search's figure), transistor_delay_N_ns and model_delay_N_ns for N
       mismatching bits, model_match_margin_mv and model_miss_margin_mv, and the main parameters
   * - logic_bench
     - A command bench (benches/run_logic.py bench), once for all corners: the sequencer's self-checking bench in
       Icarus, at the fast and the slow Liberty. See the sequencer below.
     - failures (the sum of both), failures_fast, failures_slow
   * - logic_reset
     - A command bench (benches/run_logic.py reset): pd high from time zero, at the slow Liberty.
     - unknown_outputs
   * - flow
     - A command bench (flow/run_flow.py), the stock OpenROAD flow on cam_ctrl, once for all corners. See the
       sequencer below.
     - route_violations, slack_slow_ns, slack_fast_ns

Separation from the separatrix is taken as the distance of the point (q, qb) from the diagonal q = qb, on the
stored side. The diagonal is the separatrix of a symmetric cell, and the whole-macro benches run without
mismatch.

Real-number model
-----------------

rtl/cam_model.sv is a model of one word row and of the replica row that strobes it. Each matchline is integrated
in steps of 2 ps from

.. math::

   C(V) \frac{dV}{dt} = -\left(I_{rest}(V) + n\, I_{path}(V, V_{SL})\right)

where n is the number of conducting compare paths (the row's mismatching bits, and exactly one in the replica),
I_rest is the leakage of a row with no conducting path less its keeper, and the search line is a straight ramp a
fixed delay after each edge of the search pulse. The strobe rises a fixed delay after the replica matchline crosses
the replica sense stage's trip point. The flag latch is transparent while the strobe is high, so the flag changes
at the later of the row's own crossing and the strobe, plus the latch delay. In precharge each matchline returns
to vvdd with the time constant measured on the row.

The model bench takes every parameter from runs of the corner's own netlist, with the drawn row extracted:

.. list-table::
   :header-rows: 1

   * - Parameter
     - How it is measured
   * - C(V), I_rest(V) of the row and the replica
     - Both matchlines are held by sources that run down from vvdd to 0 and back in 8 ns each. Into the line flows
       I(V) + C dV/dt, so the mean of the two ramps at each voltage is I(V) and their difference gives C(V), on 25
       points from 0 to vvdd.
   * - I_path(V, V_SL)
     - The same triangle with the missing bit's search line held at nine levels from 0 to vvdd, less I_rest.
   * - sense trip points
     - The flag during the triangle with the strobe held high, and the replica sense stage's output.
   * - search-line and replica search-line ramps, strobe delay, strobe fall, latch delay, precharge time constant
     - The 20% and 80% points of the lines and the half-supply points of the strobe and flag in a search that
       misses in every bit, and the 10% and 90% points of the matchline's recovery after it.

A compare path can only sink current from the matchline, more as its search line rises, so the bench stops with an
error where the measured table shows otherwise (a swapped sign), and the model refuses such a file as well.
tests/test_model.py checks the model in Icarus on an RC discharge of known delay (within 1%), the model and the
Python reader on missing, garbled, cut or incomplete files and on a swapped sign of the compare current, and the
sweep arithmetic on a resistor and capacitor of known value.

The model's single-bit-miss delay against the transistors', from ``signoff sim signoff/cam16x16.toml model
--corner C`` at each corner (extracted row, the corner's own temperature). The CI run of commit 2fd236f gave the
same delay errors:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, 1 bit
     - Model, 1 bit
     - Error
     - Transistors, 2 / 4 / 16 bits
     - Model margins at the strobe, match / miss
   * - tt
     - 1.100 ns
     - 1.059 ns
     - 3.7%
     - 1.054 / 1.056 / 1.053 ns
     - 529 / 315 mV
   * - ss
     - 1.953 ns
     - 1.875 ns
     - 4.0%
     - 1.875 / 1.874 / 1.874 ns
     - 498 / 318 mV
   * - ff
     - 0.747 ns
     - 0.714 ns
     - 4.5%
     - 0.713 / 0.711 / 0.711 ns
     - 506 / 325 mV
   * - sf
     - 1.518 ns
     - 1.432 ns
     - 5.6%
     - 1.432 / 1.431 / 1.431 ns
     - 465 / 258 mV
   * - fs
     - 1.404 ns
     - 1.360 ns
     - 3.1%
     - 1.355 / 1.350 / 1.352 ns
     - 502 / 311 mV

The model's delay is the same for every number of mismatching bits, because the strobe sets it. The transistors'
is flat from two bits on and agrees with the model there within 0.5%. A single-bit miss on transistors is 3% to
6% later. Its matchline is still falling when the strobe arrives, and the clocked sense stage switches more slowly
on it than the model's fixed latch delay, which was taken with the matchline already low.

The planted fault fault_circuit_model (tests/faults/narrow_search_driver.patch) draws the search-line pull-ups at
0.20 um for 2.00 um. The replica's own copy of the driver keeps its width, so every row's matchline falls later
against the strobe. On the strobe bench as it was up to commit b1a9e53 (a sequence of searches; ``signoff sim`` on
a patched copy at tt, extracted row, no mismatch) strobe.margin_ps fell from 308 ps to -83 ps, and in the CI run of
commit 2fd236f strobe_margin caught it at -190 ps (mean less 3 sigma of 20 samples at tt). The fault is now in
signoff/cam16x16.toml and aimed at flag_glitches, which the faults section below records. The model moves with
it:

.. list-table::
   :header-rows: 1

   * - Model bench at tt
     - Without the slip
     - With it
   * - model_miss_margin_mv (single-bit-miss matchline below the trip point at the strobe)
     - 314.9 mV
     - -35.3 mV
   * - model_delay_1_ns
     - 1.059 ns
     - 0.845 ns
   * - sbm_delay_ns (transistors)
     - 1.100 ns
     - 1.129 ns
   * - delay_error_pct
     - 3.7%
     - 25.1%

A negative miss margin means the model sees the row's matchline still above the trip point when the strobe opens
the latches, as the transistors do. The search delay barely moves, because it is timed from the row's own,
later, search-line edge, so search_delay alone would not catch the slip. Where the row rather than the strobe sets
the delay, the model is 25% fast, for the reason given above for a single-bit miss.

Sequencer
---------

benches/run_logic.py has Yosys write a netlist of rtl/cam_ctrl.sv on the kit cells, OpenSTA write an SDF of it from
the fast (1.32 V, -40 C) and the slow (1.08 V, 125 C) Liberty, and Icarus run the bench with the kit cells' Verilog
models and ``-gspecify``. Generate-block instances are renamed on the way, because Icarus's SDF reader can't reach
cells inside generate scopes. The precharge delay is shortest at the fast Liberty, and the input latches close
latest after the rising edge at the slow one, so logic_bench runs at both. The reset test runs at the slow one,
where the reset has least time to act.

logic_bench (benches/logic_bench.sv) drives cam_ctrl from host registers 1 ns after each rising edge at 50 MHz. The
SDF carries the delays of the outputs loaded as the SDC's set_load lines give (flow/cam_ctrl.sdc), and the run
stops with an error when an output matches no set_load line or more than one. A behavioural array stores the
words written while wr and a word select are high, takes the key, mask and data through latches that are
transparent while gclk is low, as the drivers' are, gives each of its 16 rows a cam_model instance for the flag (typical
parameters from tests/cases/cam_model_tt.params), and fires the sense amplifiers at sae on bitlines that exist
only while the precharge is off. The bench writes, searches exact and with a single-bit miss, runs six masked
searches (a single-bit miss turned into a match by masking its bit, every bit masked, one bit compared so that the
complementary words split eight to eight, the same key under two masks, and a search held from a release with the
mask of the last search before pd all ones), reads, enters retention in an idle cycle with the clock running and stopped, and releases with a search and a write held from
the release. Then it raises pd at 14 moments of a write, a read and an idle cycle (0.05 to 5 ns into the high
phase, 0.05 to 9.5 ns into the low phase), 42 cases, each with the next write (word 7, every bit inverted) on the
pins, checks every word after a release, and rewrites any word that a cut write left undefined. It checks that no
srch, wr, sae or word select rises while ready is low, or while pd is high unless the clock edge before pd launched
it, that no output leaves its retention level while pd is high and ready low, that no pulse is high while stretch
or gclk is low (an input latch open), that pre_b falls at least 0.5 ns after clk falls, and that flags and rdata
are right. In the ``.ci/run`` of commit f137cdf (sequencer netlist with the kit cells' Liberty delays, no
transistors) it reported no failure, the masked searches included. The mask adds no cell to the sequencer, but
its latches add 1.2 um of gate a column to gclk and 0.3 um to iso, so the SDC's loads on them went from 0.074 to
0.104 pF and from 0.098 to 0.105 pF (see the design failures); the gclk figures moved by up to 0.05 ns, the others
not at all. It printed (the ``.ci/run`` of commit 9509f4f, before the mask, in brackets):

.. list-table::
   :header-rows: 1

   * - logic_bench, ``.ci/run`` of commit f137cdf
     - Fast Liberty
     - Slow Liberty
   * - Least delay from clk falling to pre_b falling
     - 0.852 ns
     - 2.167 ns
   * - Longest pulse after pd rose (a pulse that the edge before pd launched)
     - 0.241 ns
     - 0.591 ns
   * - Least time from the input latches closing to a pulse rising (stretch, gclk)
     - 0.364, 0.352 ns (0.364, 0.368)
     - 0.866, 0.845 ns (0.866, 0.885)
   * - Least time from the pulses falling to an input latch opening (stretch, gclk)
     - 0.498, 0.519 ns (0.498, 0.500)
     - 1.207, 1.238 ns (1.207, 1.189)

It takes about 17 s. Not covered there: Icarus runs none of the kit models' timing checks, so latch setup, hold and
recovery are not checked in it; latch_edges times them on transistors. The ready flop's reset-to-output arc keeps
zero delay, because its D and RESET_B share one net, which Icarus merges.

The planted fault fault_logic (tests/faults/precharge_undelayed.patch) starts the precharge from the undelayed
clock. In a patched copy logic_bench reported 306 failures before the pd cases and the output loads were added,
and 3,130 with them (fault check of the ``.ci/run`` of commit 9509f4f): pre_b falling 0.177 ns (fast) or 0.468 ns (slow) after clk, reads that sense
bitlines already being precharged, and false hits. The planted fault pulse_gate_on_wake
(tests/faults/pulse_gate_on_wake.patch) gives the pulse gate the wake net in place of pd's own inverter. In a
patched copy (fault check of the same run) logic_bench reported 6 failures, all at the fast Liberty: with pd raised 0.30 ns into a
write, wr and then word 10's select rose while ready was already low, and with pd 0.30 ns into a read word 11's
select did. At the slow Liberty the delay cell before the pulse is longer than the wake net's, so the same cases
passed there, and pulses after pd lasted up to 0.877 ns against 0.591 ns without the fault.

flow/run_flow.py runs the stock flow of $FLOW_HOME on cam_ctrl with both Liberty corners in one session, under
build/flow/, in about 70 s on two cores. The SDC (flow/cam_ctrl.sdc) sets a 20 ns clock, the inputs 1 ns after the
rising edge (pd up to 3 ns), the loads of the blocks each output drives, and a 5% derate (``set_timing_derate``).
Every cell and net is marked dont_touch, because the netlist must stay the one that the transistor benches
simulate. The timer would take the stretched clock's delayed path for its falling edge too, a false hold failure
of -0.59 ns at the slow corner, so the SDC disables that arc. The latch opening is then timed early, which
understates the fast corner's hold slack. The first run found a fanout of 11 on the ready flop, which led to the
latch-reset buffer (see the design failures). With it, the run of 2026-12-24 reported no routing or antenna
violation and a worst slack of 0.609 ns at the slow corner and 0.256 ns at the fast one, both hold. With the pulse
gate and gclk of this circuit, the ``.ci/run`` of commit 9509f4f reported no violation and a worst slack of
0.534 ns (slow) and 0.339 ns (fast), both hold, in about 50 s. With the mask's latches on gclk and iso in the
SDC's loads, the ``.ci/run`` of commit f137cdf reported the same: no violation, and 0.534 and 0.339 ns. The SDC keeps the inputs 1 ns after the rising
edge, as the benches' host drives them; the datasheet's 0.5 ns hold and setup times come from latch_edges on
transistors, which the flow does not time.

Strobe cost
-----------

The flag latches open at the replica's strobe, so a single-bit miss is flagged when the strobe arrives rather than
when the row's own sense switches. On the extracted row at ss (row_search through ``signoff sim`` on the cam_row
configuration, commit 20df020) the single-bit-miss delay is 1.95 ns at -20 C and 1.89 ns at 85 C with the strobe.
With the strobe gate's replica input tied high (the planted fault strobe_without_replica, applied to a copy), so
that the latches follow the row's own sense, it is 1.74 ns and 1.67 ns. The strobe therefore costs about 0.2 ns
there, and the extracted delay stays inside the 2.0 ns stretch.

Crossings
---------

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges, with
crossings/crossings.toml (``make crossings`` runs them all). ff_low is ff devices at 85 C and 1.08 V, ff_wcs is ff
devices at 1.32 V and 85 C with worst-case resistors and capacitors, and ss_bcs is ss devices at 1.08 V and
-20 C with best-case ones. The locked ss corner already is slow and cold. The word-row benches ran on the
extracted row, the others on the schematic, all on the circuit of commit 20df020 (the runs came just before that
commit renamed the storage nodes, which changes no device). wake_write ran at ff_low and ss_bcs only. Every row was
met, so no block needed a change.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_low
     - ff_wcs
     - ss_bcs
   * - row_search: search delay, vvdd droop (extracted row)
     - 1.10 ns, 38 mV
     - 0.76 ns, 50 mV
     - 1.92 ns, 37 mV
   * - strobe: margin, mean less 3 sigma of 20 samples (extracted rows)
     - 219 ps
     - 169 ps
     - 314 ps
   * - flag_glitch: glitches (extracted row)
     - 0
     - 0
     - 0
   * - hold_snm: worst of 40 samples (schematic)
     - 275.8 mV
     - 354.8 mV
     - 312.7 mV
   * - read_snm: worst of 40 samples (schematic)
     - 149.0 mV
     - 178.1 mV
     - 232.4 mV
   * - wake_write: errors (schematic row)
     - 0
     - not run
     - 0

Power-down at any moment
------------------------

``make pd-sweep`` runs the bench pd_sweep of crossings/pd_sweep.toml outside CI at tt and ss, 36 runs through
``signoff sim`` on the circuit of commit e2f4457, schematic with extracted rows (2026-12-25). From retention with the
old pattern, pd is released at 3 ns with a write of word 5 held. The cycle under test starts at the rising edge of
42 ns (falling edge at 52 ns): an idle cycle, a write of word 9 (10 of its 16 bits change) or a read of word 9,
with the write of word 7 (every bit of its stored value inverted) on the pins from 43 ns. pd starts to rise at
pd_at, 0.2, 1 and 5 ns into the high phase and 0.2, 5 and 9 ns into the low phase, and the clock runs on to the
end at 102 ns. Two rows of the same file judge every run: pd_kept_words (changed_words: every word and the replica
against the pattern held before pd rose, word 5 new, word 9 new after a write whose high phase ended before pd
rose, and word 9 left out where pd rose in the high phase of its write) and pd_pulses (pulses: rises of any word
line, wr or srch through half the supply after pd crossed half the supply at the pin), each at most 0.

pd_kept_words was met at all 36 points: no word changed but word 9 in its own write. Where pd rose 0.2 ns into the
write's high phase, before the pulse started, word 9 kept its old value; 1 and 5 ns in (at tt) and 5 ns in (at ss),
the write had flipped all 10 bits before pd ended it. pd_pulses was met at 35 points and missed at one: ss, write,
pd at 43 ns. The peaks after pd in the table include pulses that were high before pd rose and that pd ended: the
word line of word 9 and wr in the high phase of a write, the word line in that of a read, and their falling tails
0.2 ns into the low phase. The runs took 102 to 149 s each (wall time from the files each one wrote, six at once
on 8 cores), 76 minutes in all, with 520 to 606 accepted timepoints.

.. list-table::
   :header-rows: 1
   :widths: 8 10 14 10 10 14 12 22

   * - Corner
     - Cycle
     - pd at (ns)
     - changed_words
     - pulses
     - word 9 bits off its old value
     - least_split_mv
     - peaks after pd (V): word line 9, wr
   * - tt
     - idle
     - 42.2 (high + 0.2)
     - 0
     - 0
     - 0
     - 1216
     - 0.001, 0.000
   * - tt
     - idle
     - 43 (high + 1)
     - 0
     - 0
     - 0
     - 1219
     - 0.001, 0.000
   * - tt
     - idle
     - 47 (high + 5)
     - 0
     - 0
     - 0
     - 1219
     - 0.001, 0.000
   * - tt
     - idle
     - 52.2 (low + 0.2)
     - 0
     - 0
     - 0
     - 1219
     - 0.001, 0.000
   * - tt
     - idle
     - 57 (low + 5)
     - 0
     - 0
     - 0
     - 1216
     - 0.002, 0.000
   * - tt
     - idle
     - 61 (low + 9)
     - 0
     - 0
     - 0
     - 1216
     - 0.002, 0.000
   * - tt
     - write
     - 42.2 (high + 0.2)
     - 0
     - 0
     - 0 of 10 (undefined)
     - 1216
     - 0.001, 0.000
   * - tt
     - write
     - 43 (high + 1)
     - 0
     - 0
     - 10 of 10 (undefined)
     - 1154
     - 1.216, 1.216
   * - tt
     - write
     - 47 (high + 5)
     - 0
     - 0
     - 10 of 10 (undefined)
     - 1157
     - 1.216, 1.215
   * - tt
     - write
     - 52.2 (low + 0.2)
     - 0
     - 0
     - 10 of 10
     - 1160
     - 1.216, 1.211
   * - tt
     - write
     - 57 (low + 5)
     - 0
     - 0
     - 10 of 10
     - 1216
     - 0.002, 0.000
   * - tt
     - write
     - 61 (low + 9)
     - 0
     - 0
     - 10 of 10
     - 1216
     - 0.002, 0.000
   * - tt
     - read
     - 42.2 (high + 0.2)
     - 0
     - 0
     - 0
     - 1216
     - 0.001, 0.000
   * - tt
     - read
     - 43 (high + 1)
     - 0
     - 0
     - 0
     - 1068
     - 1.207, 0.000
   * - tt
     - read
     - 47 (high + 5)
     - 0
     - 0
     - 0
     - 1162
     - 1.213, 0.000
   * - tt
     - read
     - 52.2 (low + 0.2)
     - 0
     - 0
     - 0
     - 1165
     - 1.221, 0.000
   * - tt
     - read
     - 57 (low + 5)
     - 0
     - 0
     - 0
     - 1219
     - 0.008, 0.000
   * - tt
     - read
     - 61 (low + 9)
     - 0
     - 0
     - 0
     - 1219
     - 0.008, 0.000
   * - ss
     - idle
     - 42.2 (high + 0.2)
     - 0
     - 0
     - 0
     - 1096
     - 0.001, 0.000
   * - ss
     - idle
     - 43 (high + 1)
     - 0
     - 0
     - 0
     - 1098
     - 0.001, 0.000
   * - ss
     - idle
     - 47 (high + 5)
     - 0
     - 0
     - 0
     - 1098
     - 0.001, 0.000
   * - ss
     - idle
     - 52.2 (low + 0.2)
     - 0
     - 0
     - 0
     - 1098
     - 0.001, 0.000
   * - ss
     - idle
     - 57 (low + 5)
     - 0
     - 0
     - 0
     - 1096
     - 0.001, 0.000
   * - ss
     - idle
     - 61 (low + 9)
     - 0
     - 0
     - 0
     - 1096
     - 0.001, 0.000
   * - ss
     - write
     - 42.2 (high + 0.2)
     - 0
     - 0
     - 0 of 10 (undefined)
     - 1096
     - 0.001, 0.000
   * - ss
     - write
     - 43 (high + 1)
     - 0
     - 1
     - 0 of 10 (undefined)
     - 1100
     - 0.014, 0.978
   * - ss
     - write
     - 47 (high + 5)
     - 0
     - 0
     - 10 of 10 (undefined)
     - 1040
     - 1.107, 1.110
   * - ss
     - write
     - 52.2 (low + 0.2)
     - 0
     - 0
     - 10 of 10
     - 1042
     - 1.099, 1.093
   * - ss
     - write
     - 57 (low + 5)
     - 0
     - 0
     - 10 of 10
     - 1096
     - 0.001, 0.000
   * - ss
     - write
     - 61 (low + 9)
     - 0
     - 0
     - 10 of 10
     - 1096
     - 0.001, 0.000
   * - ss
     - read
     - 42.2 (high + 0.2)
     - 0
     - 0
     - 0
     - 1096
     - 0.001, 0.000
   * - ss
     - read
     - 43 (high + 1)
     - 0
     - 0
     - 0
     - 1098
     - 0.001, 0.000
   * - ss
     - read
     - 47 (high + 5)
     - 0
     - 0
     - 0
     - 1046
     - 1.085, 0.000
   * - ss
     - read
     - 52.2 (low + 0.2)
     - 0
     - 0
     - 0
     - 1047
     - 1.092, 0.000
   * - ss
     - read
     - 57 (low + 5)
     - 0
     - 0
     - 0
     - 1098
     - 0.006, 0.000
   * - ss
     - read
     - 61 (low + 9)
     - 0
     - 0
     - 0
     - 1098
     - 0.006, 0.000

The miss at ss, write, pd at 43 ns, from a rerun of that run's deck by hand with the gate's nets saved (ngspice,
same deck and models): clk crossed half the supply at the pin at 42.14 ns and the delayed clock at the pulse gate
at 42.75 ns, which opened the gate. pd crossed half the supply at the pin at 43.17 ns and pd's inverter at the gate
at 43.21 ns, while the gate's output was still rising (it peaked at 1.07 V at 43.26 ns). The pulse that the
rising edge had launched reached wr 0.15 ns after pd at the pin: wr rose through half the supply at 43.31 ns, to
0.98 V, and fell at 43.57 ns. Word 9's select reached 0.41 V and its word line 14 mV, and no bit of any word
changed. So pd ended a pulse that the clock had started before pd reached the pin, as designed, but the row counts
every rise after pd at the pin, launched or not. The row stays as it is and the miss is listed in
signoff/pending (pd_sweep:spec:pd_pulses). It is not repaired: no gate at the clock can call back a pulse already
in the drivers, and the word concerned is the one being written, which the datasheet gives as undefined when pd
rises in the high phase of its write.

Drawn row and array
-------------------

layout/cam_row.py draws cam_row from the kit's PCells, and layout/cam_array.py stacks it into the array (``make
layout`` writes build/layout/cam_row.gds and cam_array.gds, and ``make layout-png`` makes doc/cam_row.png and
doc/cam_array.png from them). The row is 82.7 um by 4.7 um: 16 cells of 2.8 um by 4.7 um, two tap columns of 3.6 um
after bits 3 and 11, a dummy half cell of 1.25 um at both ends and on both sides of each tap, and ml_sense of
27.2 um at the end next to bit 0, so bit 15 is the cell farthest from the sense. From the bottom of a cell up, the
matchline, vss, the word line, vvss and vdd run along the row on Metal2, and the column lines cross it on Metal3.
The matchline keeps 0.61 um from vss, and the word line 0.62 um from vss and 0.99 um from vvss; vvss runs between
the q and qb straps. The rows stack unmirrored at their pitch of 4.7 um, and the array (84.0 um by 80.9 um) puts
the replica row 1.0 um below row 15 with column segments of its own.

The row was redrawn from one of 3.9 um pitch, in which the matchline and the word line ran 0.21 um from vss. The
figures of that row and of this one, from ``signoff extract`` of each and row_search at ss run by hand on the same
machine one after the other (extracted row; commit ddc4259 before the redraw, and commit 008e1b0 after it, whose
figures the ``.ci/run`` of commit 0d88691 repeated):

.. list-table::
   :header-rows: 1

   * - Figure
     - Row of 3.9 um pitch
     - Row of 4.7 um pitch
   * - Matchline wiring (sum of the extracted capacitors on ml)
     - 26.1 fF
     - 16.7 fF
   * - Word-line wiring
     - 23.9 fF
     - 16.4 fF
   * - q against qb, worst cell
     - 6.3%
     - 1.78%
   * - search_delay at ss, -20 C (row_search, cam_row configuration)
     - 1.953 ns
     - 1.739 ns
   * - search_power at tt (macro bench, extracted rows before, extracted array after)
     - 180.52 uW
     - 170.97 uW

Two tries on the way did not stay: the matchline 0.1 um lower (17.7 to 18.9 fF, as the search-gate straps came
closer) and the bitline pad made wider and lower to take it off the q strap (it coupled the word line instead, 16.1
to 17.1 fF, and left the q and qb skew where it was).

Run time
--------

CI must stay within 200 CPU minutes, user and system time of every child of ``.ci/run`` counted, so that a 2-core
machine finishes it within its 120-minute limit. The ``.ci/run`` of commit 0d88691, with the drawn array in every
whole-macro run and the array's own configuration, on a fresh clone with an empty HOME and a read-only copy of the
shared documents beside it, ran under GNU time on 8 cores with nothing else on the machine (2026-12-26). It exited
0 with all three configurations at SIGNOFF PASS in 63 minutes 7 s of wall time, and took 24,501 s of user and 179 s
of system time: 411.3 CPU minutes. A 2-core machine of the same speed would need at least 206 minutes. The budget
is not met, and signoff/pending holds the miss (row ci:cpu_minutes) with the best total so far, 250.9 minutes
(commit e879cc8). The run before it, of commit 008e1b0, ended SIGNOFF FAIL on cam16x16 because the entry run at ss
was shorter than five time constants of vvss (see the design failures); it took 393.6 CPU minutes in 63 minutes 3 s,
two runs of the previous commit's macro bench sharing the machine for its first 12 minutes, every other figure the
same as in the run of commit 0d88691. A third ``.ci/run`` the same way, of commit a6771e1, which only reorganised the layout
and bench generator code (the same GDS, compared layer by layer, and the same generated decks), exited 0 with all
three configurations at SIGNOFF PASS and every figure the same in 61 minutes 19 s, and took 23,597 s of user and
173 s of system time: 396.2 CPU minutes (macro 165.4, wake 48.0, hold_snm 31.4, strobe 31.5, array_search 21.6 by
the sampler), with the same timepoints in every whole-macro run.

Two more runs of ``.ci/run`` the same way, of commit e27bc3a, which changed only the README and the datasheet,
exited 0 with all three configurations at SIGNOFF PASS one after the other on one machine (2026-12-26). Both gave
the same figures, and the worst figure of every row in the README's results table and every whole-macro timepoint
count was the same as in the run of commit 0d88691. The first took 28,669 s of user and 216 s of system time, 481.4
CPU minutes, in 74 minutes 32 s. The second ran beside the sampler below and took 29,239 s of user and 212 s of
system time, 490.9 CPU minutes, in 78 minutes 14 s. A 2-core machine of that speed would need at least 246 minutes.
The same decks took more CPU than in the run of commit 0d88691, 12% more for the macro bench and up to 70% more for
the faults, while hold_snm took 3% more and read_snm about 5% less, with nothing but the sampler beside the run.
The cause of the spread was not looked into.

The machine was slower that day than for the run of commit f137cdf below: hold_snm and read_snm, whose decks this
work did not touch, took 1.21 and 1.27 times their CPU of that run. The whole-macro counts did not move: the macro
bench's 65 cycles took 8,051, 8,081, 8,152, 8,095 and 7,801 timepoints at tt, ss, ff, sf and fs (8,115, 8,141,
8,146, 8,164 and 7,878 before), and the wake bench's 21 cycles 2,258, 2,248, 2,294, 2,283 and 2,209 (2,283, 2,249,
2,291, 2,289 and 2,230 before). The entry bench, now 12 ms long, took 923 to 937 (719 to 731 before). CPU by bench
from the same sampler as below, for the second run of commit e27bc3a beside the runs of commits 0d88691 and f137cdf:

.. list-table::
   :header-rows: 1
   :widths: 26 10 16 16 16 16

   * - Bench (configuration)
     - Runs
     - CPU a run, commit e27bc3a
     - CPU in all, commit e27bc3a
     - CPU in all, commit 0d88691
     - CPU in all, commit f137cdf
   * - macro (cam16x16)
     - 5
     - 2,257 to 2,590 s
     - 198.1 min
     - 176.3 min
     - 131.0 min
   * - wake (cam16x16)
     - 5
     - 595 to 776 s
     - 58.1 min
     - 50.3 min
     - 38.8 min
   * - hold_snm (cam16x16)
     - 400
     - 5.3 s on average
     - 35.6 min
     - 34.5 min
     - 28.5 min
   * - strobe (cam_row)
     - 100
     - 17 to 28 s
     - 36.7 min
     - 33.5 min
     - 26.3 min
   * - array_search (cam_array), new
     - 10
     - 135 to 231 s
     - 30.6 min
     - 22.8 min
     -
   * - entry (cam16x16), 12 ms of retention in place of 8
     - 5
     - 202 to 346 s
     - 20.6 min
     - 15.7 min
     - 10.2 min
   * - latch_edges (cam16x16)
     - 5
     - 215 to 246 s
     - 19.3 min
     - 13.5 min
     - 12.0 min
   * - fault mask_left_out_of_slb (latch_edges at five corners)
     - 5
     - 207 to 234 s
     - 18.2 min
     - 12.7 min
     - 11.7 min
   * - row_search (both configurations), 2 ns tmax
     - 20
     - 38 to 54 s
     - 15.8 min
     - 12.6 min
     - 10.6 min
   * - model (cam16x16)
     - 5
     - three ngspice runs a corner, 198 to 229 s a corner
     - 17.8 min
     - 11.6 min
     - 10.3 min
   * - faults strobe_without_replica and fault_circuit_model (flag_glitch at five corners each),
       fault_logic, pulse_gate_on_wake, layout_missing_contact, array_replica_sl_joined
     - 10 ngspice runs, two logic benches and two LVS
     - 87 to 131 s an ngspice run
     - 19.0 min
     - 11.2 min
     - 9.5 min
   * - flag_glitch (cam16x16)
     - 5
     - 102 to 112 s
     - 9.0 min
     - 5.6 min
     - 5.4 min
   * - read_snm (cam16x16)
     - 200
     - 1.1 s on average
     - 3.6 min
     - 3.8 min
     - 3.0 min

What the array costs in CI is its own bench and fault (22.8 minutes and a few seconds), about 10% of each
whole-macro run for the dummies' devices (see Cost of the drawn array), and 5.5 minutes of the longer entry run.

Before the drawn array, the ``.ci/run`` of commit f137cdf, with the mask and the 2 ns step
limit, on a fresh clone with an empty HOME and a read-only copy of the shared documents beside it, ran under GNU time
on 8 cores (2026-12-25). It exited 0 with both configurations at SIGNOFF PASS in 48 minutes 31 s of wall time, and
took 18,040 s of user and 139 s of system time: 303.0 CPU minutes. A 2-core machine of the same speed would need
at least 152 minutes, over CI's 120. The budget is not met, and signoff/pending
holds the miss (row ci:cpu_minutes) with the best total so far, 250.9 minutes (commit e879cc8). The run before it,
of commit 439a7ab, ended SIGNOFF FAIL on cam16x16 because the entry bench stopped at fs (see the design failures);
with that one run short it took 327.4 CPU minutes in 51 minutes 28 s, every other figure the same. A ``.ci/run``
the same way of commit 82c55d9, which changed only documents, pending's text and a deck comment after f137cdf,
exited 0 with both configurations at SIGNOFF PASS and every row and fault the same in 49 minutes 29 s, and took
18,350 s of user and 141 s of system time: 308.2 CPU minutes (macro 131.4, wake 38.6 by the sampler).

CPU minutes belong to the machine, and it ran slower for this run than for the earlier ones: the benches whose decks
the mask did not touch took more CPU than in the ``.ci/run`` of commit 9509f4f, hold_snm 1.17 times as much (28.5
against 24.3 minutes) and read_snm 1.21 times (3.0 against 2.5), and in the failed run of commit 439a7ab on the same
machine they took 30.3 and 3.1. So the totals of runs on different days do not compare closely; the counts do. The
whole-macro benches, with their cycles and the timepoints that each run accepted (from the runs' own logs):

.. list-table::
   :header-rows: 1

   * - Bench
     - Whole-macro cycles a run
     - Timepoints a run, commit f137cdf (tt, ss, ff, sf, fs)
     - Timepoints at tt, commit 9509f4f
     - CPU a run, commit f137cdf
   * - macro
     - 65 (1,304 ns)
     - 8,115, 8,141, 8,146, 8,164, 7,878
     - 9,333
     - 1,517 to 1,659 s
   * - wake
     - 21 (424 ns)
     - 2,283, 2,249, 2,291, 2,289, 2,230
     - 2,672
     - 437 to 518 s
   * - entry
     - 2.6, then retention to 8 ms
     - 725, 719, 731, 726, 720
     - 726
     - 108 to 136 s

latch_edges holds three rows, not the macro: 11 cycles (240 ns), 1,975 timepoints at tt (counted in a run by hand
with ngspice's ``acct`` option, see Integration settings). The pd sweep outside CI runs 5 cycles (102 ns) with 520
to 606 timepoints.

CPU by bench, from the run of commit f137cdf, beside the run of commit 9509f4f before the mask. A sampler outside
the run read every process on the machine, on which nothing else ran, from /proc ten times a second and kept each
one's last user and system time, and each process is counted under the bench whose run folder it worked in (the
hold_snm and model runners, which work in the clone's root, by their command line). The sampler misses at most
0.1 s of each process, and the GNU time total above is the figure that counts.

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 20 20

   * - Bench (configuration)
     - Runs
     - CPU a run, commit f137cdf
     - CPU in all, commit f137cdf
     - CPU in all, commit 9509f4f
   * - macro (cam16x16)
     - 5
     - 1,517 to 1,659 s
     - 131.0 min
     - 128.8 min
   * - wake (cam16x16)
     - 5
     - 437 to 518 s
     - 38.8 min
     - 36.1 min
   * - hold_snm (cam16x16)
     - 400
     - 4.3 s on average
     - 28.5 min
     - 24.3 min
   * - strobe (cam_row), with the mask's column drivers
     - 100
     - 13 to 21 s
     - 26.3 min
     - 20.2 min
   * - latch_edges (cam16x16), three rows and the masked searches
     - 5
     - 137 to 154 s
     - 12.0 min
     - 5.2 min (one row, 9 cycles)
   * - fault mask_left_out_of_slb (latch_edges at five corners), new
     - 5
     - 130 to 155 s
     - 11.7 min
     -
   * - model (cam16x16)
     - 5
     - three ngspice runs a corner, 18 to 79 s each
     - 10.3 min
     - 7.3 min
   * - entry (cam16x16)
     - 5
     - 108 to 136 s
     - 10.2 min
     - 9.4 min
   * - row_search (both configurations)
     - 20
     - 29 to 35 s
     - 10.6 min
     - 8.6 min
   * - faults strobe_without_replica and fault_circuit_model (flag_glitch at five corners each), fault_logic,
       pulse_gate_on_wake (logic_bench each), layout_missing_contact
     - 10 ngspice runs, two logic benches and an LVS
     -
     - 9.5 min
     - 6.3 min
   * - flag_glitch (cam16x16)
     - 5
     - 59 to 68 s
     - 5.4 min
     - 3.7 min
   * - read_snm (cam16x16)
     - 200
     - 0.9 s on average
     - 3.0 min
     - 2.5 min
   * - flow, logic_bench and logic_reset, layout_rules, DRC, LVS, extraction, the sign-off tool itself, the
       Python tests and the venv
     - 1 each
     -
     - about 2 min, and about 5 in processes that worked outside the clone (the flow's openroad, Icarus, KLayout)
     - about 3 min
   * - Total (sampler)
     -
     -
     - 299.7 min in the clone, 4.8 outside it
     - 255.4 min

The mask's own cost in CI is its fault (11.7 minutes) and the latch_edges bench's growth (about 7), beside its
devices in every deck that holds the column drivers (see Cost of the mask). What holds the total up is still the
two whole-macro benches, 169.8 of the 303.0 minutes.

Before the mask, the ``.ci/run`` of commit 9509f4f on a fresh clone, with an empty HOME and a read-only copy of
the shared documents beside it, ran under GNU time on 8 cores (2026-12-25). It exited 0
with both configurations at SIGNOFF PASS in 34 minutes 18 s of wall time, and took 15,243 s of user and 134 s of
system time: 256.3 CPU minutes. The budget is not met: the total is 56 minutes over it, and a 2-core machine would
need at least 128 minutes. signoff/pending holds the miss (row ci:cpu_minutes). The run before it, of commit
e2f4457, ended SIGNOFF FAIL on cam16x16, because the model bench could not import the row generator (see the
design failures); it took 270.6 CPU minutes in 37 minutes 19 s without the model bench's runs, on the same decks
otherwise, so the same decks varied by about 10% in CPU time between the two runs. A third ``.ci/run`` the same
way, of commit 7eb9416, in which the bench generators share two helpers and write the same decks, exited 0 with
both configurations at SIGNOFF PASS and every figure the same in 35 minutes 7 s, and took 15,562 s of user and
132 s of system time: 261.6 CPU minutes (macro 130.3, wake 37.1, latch_edges 6.1 by the sampler). The table below
is of the run of commit 9509f4f.

Its CPU by bench, beside the run of commit e879cc8 before the power-down and latch-edge work. A sampler outside the run read every process on the machine, on which nothing else ran, from
/proc ten times a second and kept each one's last user and system time, and each process is counted under the
bench whose run folder it worked in (the hold_snm and model runners, which work in the clone's root, by their
command line). The sampler misses at most 0.1 s of each process, and the GNU time total above is the figure that
counts. The whole-macro runs, in 20 ns cycles, with the timepoints that each run at tt accepted (from the runs' own
logs): macro 65 cycles (1,304 ns), 9,333 timepoints (9,242 before); wake 21 cycles (424 ns), 2,672; entry 2.6
cycles (the clock stops at 52 ns) and then retention to 8 ms, 726 (702, and then 59 in a 2 ps run, before). The
latch_edges run holds one row, not the macro: 9 cycles (180 ns). The pd sweep outside CI runs 5 cycles (102 ns)
with 520 to 606 timepoints.

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 20 20

   * - Bench (configuration)
     - Runs
     - CPU a run, commit 9509f4f
     - CPU in all, commit 9509f4f
     - CPU in all, commit e879cc8
   * - macro (cam16x16)
     - 5
     - 1,486 to 1,608 s
     - 128.8 min
     - 123.7 min
   * - wake (cam16x16)
     - 5
     - 406 to 465 s
     - 36.1 min
     - 36.9 min
   * - hold_snm (cam16x16)
     - 400
     - 3.6 s on average
     - 24.3 min
     - 22.2 min
   * - strobe (cam_row)
     - 100
     - 12.1 s on average
     - 20.2 min
     - 17.6 min
   * - entry (cam16x16), pd in the low phase after a write
     - 5
     - 99 to 132 s
     - 9.4 min
     - 14.2 min
   * - row_search (both configurations)
     - 20
     - 22 to 28 s
     - 8.6 min
     - 7.7 min
   * - model (cam16x16)
     - 5
     - 82 to 92 s
     - 7.3 min
     - 9.5 min
   * - faults: strobe_without_replica and fault_circuit_model (flag_glitch at five corners each), fault_logic,
       pulse_gate_on_wake (logic_bench each), layout_missing_contact
     - 10 ngspice runs, two logic benches and an LVS
     - 
     - 6.3 min
     - 8.3 min (without pulse_gate_on_wake)
   * - latch_edges (cam16x16), new
     - 5
     - 59 to 66 s
     - 5.2 min
     - 
   * - flag_glitch (cam16x16)
     - 5
     - 42 to 46 s
     - 3.7 min
     - 4.4 min
   * - read_snm (cam16x16)
     - 200
     - 0.8 s on average
     - 2.5 min
     - 2.6 min
   * - flow, logic_bench and logic_reset, layout_rules, DRC, LVS, extraction, the sign-off tool itself, the
       Python tests and the venv
     - 1 each
     -
     - about 3 min
     - about 2 min
   * - Total (sampler)
     -
     -
     - 255.4 min; 2.7 min more went to processes that were not CI's
     - 249 min

The new latch_edges bench costs 5.2 CPU minutes in all. The entry deck, which now raises pd in the low phase after
a write and takes the retention state from its own operating point (pd high, clock low) instead of a second, 2 ps
transient, costs 4.8 minutes less than before. The pd sweep runs outside CI (76
minutes for its 36 runs, see Power-down at any moment).

The earlier runs of commits e879cc8 and 28c6feb, before this work, the same way: the first exited 0 with both
configurations at SIGNOFF PASS in 33 minutes 47 s of wall time and took 14,929 s of user and 124 s of system time,
250.9 CPU minutes, against about 450 before the work on sign-off cost. The second, in which the two command
benches' deck writer was shared and wrote the same decks, exited 0 with both configurations at SIGNOFF PASS and the
same figures in 36 minutes 9 s and took 15,926 s of user and 131 s of system time, 267.6 CPU minutes: the same decks
vary by about 7% in CPU time from run to run (the macro bench took 133.3 minutes there against 123.7). The
e879cc8 column above is the first of the two.

What holds the total up is the two whole-macro benches at the default integration settings. The macro and wake
benches took 160.6 of the 250.9 minutes in the run of commit e879cc8, and 164.9 of the 256.3 in that of commit
9509f4f. At the default settings they alone leave about 35 to 40 minutes for every other bench, which took about
90. The four attempts on their integration settings below are what was tried on them.

Four attempts were made on the whole-macro decks' integration settings, each recorded in the tables below:

1. The trapezoidal rule with reltol=2e-3 and a 2 ns tmax on the macro and wake decks, the setting that the plan
   counted on for 40% of the macro's cost. It halved the timepoints but moved search_power by 1.5% at sf and
   wake_ns by 1.4% at ss, so it was not kept.
2. Gear with reltol=2e-3 and a 2 ns tmax on the macro deck. The run at ss stopped with ``timestep too small`` at
   1.113 us, on the host's clock buffer, so it was not kept.
3. Gear with reltol=2e-3 at the default tmax on the macro deck. It took a fifth off the timepoints at four corners
   within 0.8% of the default's search power, but its run at fs had not finished after 62 CPU minutes, 2.5 times
   the default's whole run, so it was not kept.
4. The trapezoidal rule alone on the macro deck. It moved search_power by 1.03% at ff, and its run at ss stopped
   with ``timestep too small`` at 1.213 us on the same buffer, so it was not kept.

Besides the settings, the cuts that were kept are these. wake_write is gone: the macro bench's first write is held
from the release and every cell is checked before the second write (first_write_errors), which saves five runs of
about 9 minutes. The strobe bench simulates one search from a stored state, about 10 s a sample where the sequence
took about 50 s, so its 100 samples over five corners cost about what its 20 at tt did. Both circuit faults rerun
flag_glitch at five corners, about 50 s a run, where they reran the 20-sample strobe bench. hold_snm's array deck
leaves out the transistors that carry no current in retention (see the bench table above): at tt, 4 samples at each
temperature (``signoff sim`` outside CI, schematic) took 29 CPU s in all against 49 s with the whole cells, with the
same figures to 0.1 mV; and the Python of both SNM benches sets OpenBLAS to one thread, because numpy otherwise
starts one on every core at import. read_snm was counted and left as it is: in the CI run its 200 runs took 2.6 CPU
minutes, 0.8 s a run, one ngspice run of two halves and the footer each, with nothing in it done twice.

The extracted rows are not what makes the macro bench costly. The design review of the signed-off macro ran it at
tt on commit b1a9e53 with extracted and with schematic rows side by side: 1,920 CPU s for 9,242 timepoints against
1,691 s for 9,112, so extraction adds about 13%. The cost is timepoints times device evaluations, about 0.18 CPU s
a timepoint and 140 timepoints a cycle over 65 cycles. An earlier version of these notes put the extracted rows'
share at 30 to 50% from two CI runs of different designs.

Cost of the mask
~~~~~~~~~~~~~~~~

The mask adds no cycle to any whole-macro bench: the macro bench's 32 searches stay plain, with the mask pins tied
low, and the masked searches run on latch_edges. Its devices enter every deck that holds the column drivers. Each
sl_driver grew from 26 to 44 transistors (two enable latches with clocked NOR inputs, and their reset devices, in
place of one key latch), 288 more in the macro: the cam16x16 schematic went from 4,524 to 4,812 transistors (+6.4%),
beside the sequencer's 61 kit cells. The macro bench at tt on the circuit before the mask (commit 9509f4f) and on
this one (commit 5bdc42b), both at the 0.5 ns tmax, ``signoff sim`` side by side with at most two other runs on the 8 cores
(2026-12-25, extracted rows):

.. list-table::
   :header-rows: 1

   * - macro, tt, tmax 0.5 ns
     - Before the mask (9509f4f)
     - With the mask (5bdc42b)
   * - Timepoints
     - 9,333
     - 9,269
   * - CPU (user, GNU time)
     - 1,633 s
     - 1,732 s (+6.1%)
   * - CPU a timepoint
     - 0.175 s
     - 0.187 s (+6.8%)
   * - search_power_uw
     - 176.22
     - 180.46 (+2.4%)

The CPU grows with the devices, as the review of the sign-off cost estimated (6 to 7% of every whole-macro deck).
The search power grows with the enable latches. gclk now drives 3.7 um of gate a column where it drove 2.5 um,
about 30 fF more in all, about 2 uW at 1.2 V and 50 MHz (an estimate from the gate widths); the rest is taken to be
the latches' own clocked nodes, which were not measured apart. The 2 ns tmax (below) takes back about the same
share on the macro bench. latch_edges grew from 9 cycles with one extracted row to 11 cycles with three: in the
``.ci/run`` of commit f137cdf its five runs took 12.0 CPU minutes (137 to 154 s a run), against 5.2 minutes (59 to 66 s a run) in that of
commit 9509f4f, when the machine ran faster (see Run time).

Cost of the drawn array
~~~~~~~~~~~~~~~~~~~~~~~

The drawn array enters every whole-macro deck in place of 17 extracted rows: one flat subcircuit of 3,638
transistors and 15,780 capacitors, where the rows gave 17 times 184 transistors and 1,061 capacitors (from the
runs' own cell netlists). The 510 transistors more are the dummies (30 a row, 18 of them with every terminal on one
net, which LVS drops but the extraction keeps), about 10% more devices in a whole-macro deck of about 5,300. The
macro bench at tt on the rows of commit ddc4259 and on the array of commit 008e1b0, ``signoff sim`` by hand, the
second started 13 minutes after the first, both ending under the first ``.ci/run``'s load on the same 8 cores
(2026-12-25):

.. list-table::
   :header-rows: 1

   * - macro, tt, tmax 2 ns
     - Extracted rows (ddc4259)
     - Extracted array (008e1b0)
   * - Timepoints
     - 8,115
     - 8,051
   * - CPU (user)
     - 1,637 s (GNU time)
     - about 1,846 s (the ngspice process's own time, read every 2 s)
   * - search_power_uw
     - 180.52
     - 170.97

The two CPU figures were taken under different loads, so the array's cost is read from the counts and the CI runs:
the timepoints are the same within 1%, and the devices about 10% more. In CI the macro bench's five runs took
176.3 minutes against 131.0 in the ``.ci/run`` of commit f137cdf (see Run time), 1.35 times as much on a day when
the benches that this work did not touch took 1.21 to 1.27 times their CPU of that run, so the array's share is
about a tenth of the macro bench. The array's own bench,
array_search, costs 10 runs of 373 to 422 timepoints (about 100 to 160 CPU s each), and its planted fault an LVS
of a few seconds.

Three attempts were made to pay for the array inside the 200-minute budget, each judged by the rule of the next
section: the strobe bench at reltol 1e-3 (not kept, its margin moved past the 10 ps floor at tt), row_search with a
2 ns tmax (kept, about half a CPU minute), and array_search cut from 80 to 50 ns, one search fewer (736 to 791
timepoints a run at 80 ns on the schematic array, 438 to 477 at 50 ns on the extracted one), and run with a 2 ns
tmax (kept, 373 to 422 timepoints). Together they save far less than the array costs, so
ci:cpu_minutes stays in signoff/pending.

Integration settings
~~~~~~~~~~~~~~~~~~~~

A setting of the whole-macro decks is kept only where every figure of its bench agrees with the default within 1%
at every corner and every verdict is the same. The runs below are ``signoff sim signoff/cam16x16.toml BENCH
--corner C -j 1`` on copies of the decks of commit b67d40b with only the ``.options`` and tmax changed, extracted
rows, outside CI, 3 to 10 runs at once on the 8 cores (2026-12-25). The copies also saved and wrote a few
matchlines and storage nodes; in the runs started before the ``.save`` of those nodes was added, that last write
failed with an ngspice error after every figure had been printed and the outputs written, and their figures were
read from the run's log and from measure/function_post.py run by hand on the written outputs. The default is gear
at reltol=1e-3 with a 0.5 ns tmax. CPU is the user time of the run under GNU time.

The macro bench (search_power_uw, then accepted timepoints and CPU seconds; errors and first_write_errors were 0 in
every run that finished):

.. list-table::
   :header-rows: 1
   :widths: 8 18 18 18 18 20

   * - Corner
     - Default: gear, reltol 1e-3, tmax 0.5 ns
     - trap, reltol 2e-3, tmax 2 ns
     - gear, reltol 2e-3, tmax 2 ns
     - gear, reltol 2e-3, tmax 0.5 ns
     - trap, reltol 1e-3, tmax 0.5 ns
   * - ss
     - 137.98 uW; 8,742; 1,504 s
     - stopped unfinished after about 40 minutes, once sf had ruled the setting out
     - ``timestep too small`` at 1.113 us (host clock buffer)
     - 137.81 uW (-0.12%); 7,121; 1,357 s
     - ``timestep too small`` at 1.213 us (host clock buffer)
   * - sf
     - 140.73 uW; 9,012; 1,582 s
     - 142.82 uW (+1.49%); 4,592; 885 s
     - 140.24 uW (-0.35%); 5,993; 1,195 s
     - 140.18 uW (-0.39%); 7,177; 1,341 s
     - 140.95 uW (+0.16%); 6,874; 1,219 s
   * - fs
     - 143.54 uW; 8,670; 1,481 s
     - 144.69 uW (+0.80%); 4,612; 890 s
     - stopped unfinished once ss had failed
     - stopped unfinished after 62 CPU minutes, 2.5 times the default's whole run
     - 143.22 uW (-0.22%); 6,662; 1,163 s
   * - tt
     - 177.02 uW; 9,242; 1,700 s
     - not run to the end
     - not run
     - 177.22 uW (+0.11%); 7,435; 1,210 s
     - 175.84 uW (-0.67%); 7,120; 1,227 s
   * - ff
     - 230.68 uW; 9,155; 1,628 s
     - not run
     - not run
     - 232.49 uW (+0.79%); 7,471; 1,202 s
     - 233.06 uW (+1.03%); 7,075; 1,210 s

The wake bench, default against the trapezoidal rule with reltol 2e-3 and a 2 ns tmax (wake_ns, separation_mv,
retention_ua, then accepted timepoints and CPU seconds; errors were 0 in every run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Default
     - trap, reltol 2e-3, tmax 2 ns
   * - ss
     - 22.24 ns; 540.3 mV; -0.00008 uA; 2,586; 517 s
     - 22.56 ns (+1.4%); 540.1 mV; 0.00075 uA; 1,402; 360 s
   * - sf
     - 21.55 ns; 528.3 mV; 0.0048 uA; 2,661; 532 s
     - 21.72 ns (+0.8%); 528.8 mV; 0.0069 uA; 1,385; 330 s
   * - fs
     - 21.53 ns; 568.2 mV; 0.1303 uA; 2,586; 470 s
     - 21.66 ns (+0.6%); 568.1 mV; 0.1308 uA; 1,374; 300 s
   * - tt
     - 20.96 ns; 646.6 mV; 0.0192 uA; 2,712; 530 s
     - 21.09 ns (+0.6%); 646.2 mV; 0.0152 uA; 1,422; 356 s
   * - ff
     - 20.38 ns; 692.9 mV; 1.0303 uA; 2,709; 497 s
     - 20.43 ns (+0.2%); 693.5 mV; 1.0292 uA; 1,420; 318 s

No setting holds every figure to 1% at every corner with every run finished, so both whole-macro decks kept the
default under that rule. Two of the settings stopped at ss on the host's clock buffer, a kit sg13g2_buf_8 that the default
integrates without complaint; the ringing check of the trapezoidal rule on the storage nodes and matchlines was
therefore not needed and was not made.

The wake bench's retention current is a few nanoamperes or less except at the 85 C corners, near what an average
of a clocked circuit over 40 ns resolves, and the trapezoidal setting moved it by 21% at tt and 44% at sf.

That rule could not pass by construction: it compared every printed figure, the retention current at the noise
floor and the timepoint count among them. A setting is now judged bench by bench on the figures that rows judge, at
each row's own corners: each stays within 1% of the default or within an absolute floor of its measure (10 ps for a
time, 1 mV for a voltage, 10 nA for a current), whichever is larger, and every verdict stays the same. Counts, such
as timepoints, are shown but not compared.

Under it, a 2 ns tmax at the default gear and reltol=1e-3 was run beside the 0.5 ns default at every corner on the
macro, wake and latch_edges decks. The runs are ``signoff sim`` of each bench on the circuit of commit 5bdc42b (the
mask's latches included, schematic with extracted rows), outside CI, 3 to 8 runs at once on the 8 cores
(2026-12-25): the 2 ns runs on the committed decks, the 0.5 ns runs on copies with only the tmax changed. CPU is the
user time under GNU time; the runs shared the machine in different mixes, so CPU compares only within a bench at a
corner, and not closely; the timepoints are ngspice's accepted points.

The macro bench, judged by function_tt and function (errors), wake_first_write (first_write_errors), write_split
(write_split_pct) at every corner and search_power at tt. errors and first_write_errors were 0 in every run. Each
cell gives write_split_pct, search_power_uw, timepoints, CPU:

.. list-table::
   :header-rows: 1

   * - Corner
     - tmax 0.5 ns (default)
     - tmax 2 ns
   * - tt
     - 99.251%; 180.46 uW; 9,269; 1,869 s
     - 99.251%; 180.52 uW (+0.03%); 8,115; 1,757 s
   * - ss
     - 99.308%; 141.37 uW; 9,123; 1,986 s
     - 99.336%; 141.39 uW; 8,141; 1,906 s
   * - ff
     - 99.227%; 237.71 uW; 9,416; 1,824 s
     - 99.228%; 237.79 uW; 8,146; 1,730 s
   * - sf
     - 99.408%; 143.66 uW; 9,270; 1,909 s
     - 99.408%; 143.68 uW; 8,164; 1,837 s
   * - fs
     - 99.142%; 146.59 uW; 8,904; 1,814 s
     - 99.141%; 146.61 uW; 7,878; 1,749 s

The wake bench, judged by wake (wake_ns), wake_errors, wake_separatrix (separation_mv) at every corner and
retention_current (retention_ua) at ff. errors was 0 in every run. Each cell gives wake_ns, separation_mv,
retention_ua, timepoints, CPU:

.. list-table::
   :header-rows: 1

   * - Corner
     - tmax 0.5 ns (default)
     - tmax 2 ns
   * - tt
     - 21.38 ns; 646.5 mV; 0.0194 uA; 2,684; 503 s
     - 21.43 ns (+0.23%); 646.5 mV; 0.0211 uA; 2,283; 478 s
   * - ss
     - 22.82 ns; 540.4 mV; 0.0022 uA; 2,609; 582 s
     - 22.83 ns; 540.4 mV; 0.0024 uA; 2,249; 589 s
   * - ff
     - 20.79 ns; 692.5 mV; 1.0294 uA; 2,739; 523 s
     - 20.79 ns; 692.5 mV; 1.0291 uA; 2,291; 525 s
   * - sf
     - 22.06 ns; 528.4 mV; 0.0048 uA; 2,691; 533 s
     - 22.06 ns; 528.4 mV; 0.0053 uA; 2,289; 549 s
   * - fs
     - 22.02 ns; 568.4 mV; 0.1301 uA; 2,602; 545 s
     - 22.09 ns (+0.32%); 568.4 mV; 0.1300 uA; 2,230; 506 s

The latch_edges bench, judged by latch_edge_margin (margin_ps) and mask_errors at every corner. mask_errors was 0
in every run. Each cell gives margin_ps and CPU; the timepoints were counted at tt in a second pair of runs with
ngspice's ``acct`` option, which ran side by side:

.. list-table::
   :header-rows: 1

   * - Corner
     - tmax 0.5 ns (default)
     - tmax 2 ns
   * - tt
     - 486.971 ps; 195 s (2,196 timepoints, 167 s, in the pair)
     - 486.972 ps; 154 s (1,975 timepoints, 149 s, in the pair)
   * - ss
     - 676.132 ps; 198 s
     - 676.139 ps; 164 s
   * - ff
     - 401.402 ps; 191 s
     - 401.395 ps; 152 s
   * - sf
     - 573.832 ps; 195 s
     - 573.829 ps; 157 s
   * - fs
     - 647.618 ps; 181 s
     - 647.828 ps; 146 s

Every judged figure stays within its floor or its 1%, and every verdict is the same, so the 2 ns tmax is kept on
all three decks. The largest moves are wake_ns by 0.07 ns at fs and 0.05 ns at tt (0.3% and 0.2%), 0.21 ps of
latch_edges margin at fs, 0.03% of search power at tt and ff, and 0.028 points of write_split at ss. The saving is
smaller in CPU than in timepoints: the macro bench takes 11 to 14% fewer timepoints and 3.6 to 6.0% less CPU,
because the longer steps take more Newton iterations each; the wake bench takes 14 to 16% fewer timepoints and
about the same CPU, within the spread of the machine; latch_edges takes 10% fewer timepoints and 11% less CPU in
the pair run side by side. The design review had measured the 2 ns tmax on the macro deck at tt alone, before the
mask (9,242 to 8,037 timepoints, search power within 0.03%); the five corners bear that out.

The same rule was applied to the row and array decks when the array was drawn (commit 008e1b0's circuit, runs by
hand with ``signoff sim`` outside CI on a copy of each deck with only its tmax changed, five to ten runs at once on
the 8 cores, 2026-12-25). row_search at 2 ns against 0.5 ns, judged by sbm_delay_ns (search_delay, both
configurations) and vvdd_droop_mv (vvdd_droop) at every corner and both temperatures: the delays agree within
0.6 ps (1.7386 against 1.7387 ns at ss, -20 C) and the least vvdd to the last printed digit. The ten runs took 323
CPU s against 340, so it is kept, a saving of about half a CPU minute in the two configurations. array_search at 2 ns
against 0.5 ns: sbm_delay_ns within 0.4 ps at every corner and temperature (1.8207 against 1.8208 ns at ss,
-20 C), vvdd_droop_mv within 0.1 mV, and 373 to 422 timepoints a run against 420 to 477, so it is kept. The strobe
bench at reltol 1e-3 in place of the configuration's 1e-4 was not kept: strobe_margin moved from 234.6 to 216.9
ps at tt (20 samples each) and from 363.4 to 354.1 ps at ss, past the 10 ps floor at tt, for 14% less CPU
(310 against 361 s for the 20 samples at tt).

Faults
~~~~~~

Both circuit faults are aimed at flag_glitches in signoff/cam16x16.toml. A strobe that opens the flag latches
before the row's matchline has fallen lets a flag change late, after the strobe and its latch delay, or rise at
the strobe and fall again. ``signoff sim signoff/cam16x16.toml flag_glitch`` at all five corners on patched copies
of this commit (extracted row, outside CI) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Without a fault: glitches, latch delay
     - strobe_without_replica: glitches, latest change after the strobe
     - fault_circuit_model: glitches, latest change after the strobe
   * - tt
     - 0, 466 ps
     - 3, 955 ps
     - 1, 598 ps
   * - ss
     - 0, 742 ps
     - 3, 1,753 ps
     - 1, 1,136 ps
   * - ff
     - 0, 342 ps
     - 1, 634 ps
     - 1, 359 ps
   * - sf
     - 0, 577 ps
     - 5, 1,357 ps
     - 1, 748 ps
   * - fs
     - 0, 605 ps
     - 3, 1,204 ps
     - 1, 798 ps

Without a fault the latest first change after a strobe equals the latch delay at every corner. The narrow driver is
caught at every corner by one flag of a miss after a match that falls late; at ff it falls 17 ps after the latch
delay (359 against 342 ps), the thinnest catch. In the CI run of commit e879cc8 the macro configuration's fault
check took 151 s of wall time: strobe_without_replica was caught by flag_glitches with 1 to 5 glitches a corner (5
at sf), fault_circuit_model with 1 at every corner, and fault_logic by logic_bench with 306 failures; in the cam_row
configuration layout_missing_contact failed LVS.

The mask's fault, mask_left_out_of_slb (tests/faults/mask_left_out_of_slb.patch), builds the SLB half of every
column driver without the mask: its enable latch takes the key alone, so a masked column still raises SLB where
the key bit is low. It is aimed at mask_errors, so it reruns latch_edges at every corner. In the ``.ci/run`` of
commit 439a7ab it was caught with 5 wrong flags at every corner. At tt they were the three rows of the search
with every bit masked, row 1 in the first search after wake-up (low byte masked, which should find row 1 by its
high byte) and one row in the search with bit 0 alone compared, each a flag low where the row should match. Its five runs took 11.5 CPU
minutes there. A run of the patched copy at ff by hand, before the commit, gave the same 5.

The array's fault, array_replica_sl_joined (tests/faults/array_replica_sl_joined.patch), draws the replica's SL15
segment on through the gap into the array's SL15, as if the column had been drawn in one piece, which is the
fault that keeping the replica apart prevents (the design review's finding 24). It is aimed at the array's LVS,
which reports rsl and sl15 shorted. On the redrawn row, fault_circuit_model is caught at four of the five corners
(one glitch each) and no longer at ff, where it was the thinnest catch before: in the first ``.ci/run`` with the
array (commit 008e1b0) its latest change after the strobe at ff equalled the latch delay (351.8 ps), so the lighter
matchline leaves the narrow driver's late search line inside the latch window there. One corner is enough for
signoff to count a fault caught.

Earlier CI runs
~~~~~~~~~~~~~~~


The whole ``.ci/run`` on a fresh clone of commit 2fd236f, with an empty HOME and a read-only copy of the shared
documents beside it, took 3,001 s (50 minutes) of wall time on 8 cores and exited 0. Both configurations run side
by side and both ended SIGNOFF PASS, with signoff/pending empty. signoff/cam_row.toml (DRC, LVS, extraction,
row_search, strobe, layout_rules and its three faults, 396 s of them) finished within the first half hour, and
signoff/cam16x16.toml spent 2,961 s in its spec check and 17 s in its fault. A second ``.ci/run`` the same way, on commit
bbeea57, in which the model bench runs its decks through the hold bench's ngspice runner and otherwise only
documents changed, took 3,123 s, exited 0 with both configurations at SIGNOFF PASS, and gave the same figures. Its runs, timed from the files each one
wrote, close to CPU time because every ngspice run has one thread (the machine was fully loaded, so a quiet machine
is faster):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - All runs
   * - macro
     - 5
     - 35 min
     - 171 min
   * - wake
     - 5
     - 9 min
     - 44 min
   * - wake_write
     - 5
     - 9 min
     - 46 min
   * - entry
     - 5
     - 3 min
     - 14 min
   * - model
     - 5
     - 132 s
     - 10 min
   * - logic_bench, logic_reset, flow
     - 1 each
     - 13 s, 1 s, 60 s
     - 74 s

The earlier runs of the drawn row, before the model and the sequencer's benches, follow. The ``.ci/run`` of commit
4ac854a took 2,779 s (46 minutes), with signoff/cam_row.toml at SIGNOFF PASS within its first 10 minutes and
signoff/cam16x16.toml at SIGNOFF OPEN after 2,760 s of its spec check. A second ``.ci/run`` the same way, on commit
33ec34c, which changed only comments in spice/, took 2,836 s and gave the same figures. The runs of the first one:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - All runs
   * - macro
     - 5
     - 34 min
     - 166 min
   * - wake
     - 5
     - 9.6 min
     - 45 min
   * - wake_write
     - 5
     - 9.5 min
     - 46 min
   * - entry
     - 5
     - 3.3 min
     - 15 min
   * - row_search (both configurations)
     - 20
     - 79 s
     - 21 min
   * - flag_glitch
     - 5
     - 81 s
     - 6 min
   * - strobe (20 samples a corner)
     - 100
     - 56 s
     - about 80 min
   * - read_snm
     - 200
     - 2 s
     - 4 min

The hold_snm command bench (400 runs) writes no deck of its own to time this way and was not measured. The
strobe total is estimated from the 20 run folders that remained (the fault rerun reuses the folder names), at
about 50 s a run, and includes no fault run. The macro runs were about 30% longer than in the first CI run (25 to
27 minutes). These notes first put that on the extracted rows, but the two runs were of different designs; run side
by side on one design, extraction adds about 13% (see the run time above).

The first CI run, of commit 71df586 on the schematic, took 35 minutes. Before the decks selected KLU, the first full
sign-off run stopped the macro bench at ff and sf after its 100 minutes, and the wake and wake_write benches at ff
and sf after their 30 (see the design failures).
