# cam16x16

cam16x16 is a 16-word by 16-bit binary content-addressable memory, a hard macro on IHP SG13G2 built from sg13_lv
devices. It is the device-address filter in the radio of a wearable health patch. A search compares a 16-bit key
with every stored word at once and raises one match flag for each word that equals it. Between radio bursts the
macro sits in a source-biased retention state, in which the periphery is switched off and the array's ground is
lifted by a diode-connected footer, and, clocked at 50 MHz, it wakes to a correct search well within 40 ns. It runs
from 1.08 to 1.32 V over -20 to 85 C.

```
         key[15:0] mask[15:0]                        wdata[15:0]        rdata[15:0]
                 |                                       |                  ^
          +------v--------+                      +-------v------------------+------+
          | sl_driver x16 | SL/SLB               | bl_precharge, write_driver,     |
          +------+--------+                      | sense_amp (x16 columns)         |
                 |                               +-------+-------------------------+
  clk -------+   |                                       | BL/BLB
  pd --------+   v                                       v
  search_en -+  +-----------+---------------------------------------------+----------+
  write_en --+  | wl_driver |  cam_row x16: 16 x cam_cell on one matchline  | ml_sense |--> match[15:0]
  read_en ---+  |   x16     |                                             |  (x16)   |
  addr[3:0] -+  +-----^-----+---------------------+-----------------------+----------+
             |        |                           |  replica cam_row + ml_strobe --strobe--^
             |        | ws[15:0]                  | vvss (latch ground)
        +----v--------+--+                   +----v----+
        |    cam_ctrl    |---> ready         |  footer |  switch + diode-connected NMOS
        | (kit cells,    |                   +----+----+
        |  always on)    |--- sleep ---> header: PMOS, vdd -> vvdd (periphery)
        +----------------+                       vss
```

## Results

Only `signoff run` on each configuration in signoff/ signs the design off, and only its last line SIGNOFF PASS
means signed off. While signoff/pending lists a row, the verdict is at best SIGNOFF OPEN.

All figures below come from the three `signoff run`s inside one `.ci/run` on a fresh clone of commit 0d88691
(2026-12-26). signoff/cam_row.toml, signoff/cam_array.toml and signoff/cam16x16.toml each ended SIGNOFF PASS.
signoff/pending holds two rows of the project's own: that run took 411.3 CPU minutes, over CI's budget of 200 (see
below), and one of the 36 points of the pd sweep outside CI missed its pulse row (see Using the macro). The word
row and the array are drawn: every whole-macro bench simulates the array's extracted netlist (capacitance only),
the replica row included, and every bench that holds a row alone the row's, and the rows marked "extracted" below
come from those benches. The other blocks are hand-written transistor netlists and the sequencer is the kit's
standard cells, with estimated wire loads, which signoff reports as "met on the schematic". The model row compares
the real-number model (rtl/cam_model.sv), with parameters measured in the same run, against the extracted row. The
sequencer's rows come from its RTL in Icarus and from the stock OpenROAD flow.

| Row | Limit | Worst figure | Where | From |
|---|---|---|---|---|
| function_tt | no wrong flag or bit, typical | 0 | tt | schematic, extracted array |
| function | no wrong flag or bit, every corner | 0 | all five corners | schematic, extracted array |
| search_delay | at most 3.0 ns, extracted row, worst corner | 1.7387 ns | ss, -20 C | extracted row (cam_row configuration; 1.7402 ns in the macro configuration) |
| search_delay_stretch | at most 2.0 ns (stretch) | 1.7387 ns | ss, -20 C | extracted row |
| hold_snm | at least 90 mV, worst of 40 samples at the retention bias | 245.0 mV | sf, 85 C | schematic |
| hold_snm_worst256 | at least 70 mV, mean less 3 sigma of 40 samples (stretch) | 245.2 mV | sf, 85 C | schematic |
| read_snm | at least 80 mV, worst of 40 samples at 1.08 V | 149.0 mV | ff | schematic |
| retention_current | at most 1.5 uA, ff and 85 C | 1.030 uA | ff | schematic, extracted array |
| wake | at most 40 ns from release to the first correct search | 22.6 ns | ss | schematic, extracted array |
| wake_errors | no wrong flag or bit after wake-up | 0 | all five corners | schematic, extracted array |
| wake_separatrix | at least 0 mV from the separatrix | 529.7 mV | sf | schematic, extracted array |
| search_power | at most 300 uW at 1.2 V and 50 MHz | 171.0 uW | tt | schematic, extracted array |
| bias_startup | vvss within 10 % of its operating point after entry | 0.012 % | ss | schematic, extracted array |
| model_agreement | model delay within 15 % of the transistors | 3.0 % | sf | model against the extracted row |
| logic_bench | no failure in the sequencer bench | 0 | fast and slow Liberty | sequencer RTL with kit-cell delays, model flags |
| logic_reset | no unknown output after reset | 0 | slow Liberty | sequencer RTL in Icarus |
| flow_violations | no routing or DRC violation | 0 | stock OpenROAD flow | routed sequencer |
| flow_slack_slow | no negative slack, slow corner | 0.534 ns (hold) | slow Liberty, 5 % derate | routed sequencer |
| flow_slack_fast | no negative slack, fast corner | 0.339 ns (hold) | fast Liberty, 5 % derate | routed sequencer |
| wake_first_write (own) | a write held from the release as the first operation leaves every cell right | 0 errors | all five corners | macro bench, schematic, extracted array |
| entry_retained (own) | pd raised in the low phase after a write, the next write on the pins: no word changed, no word line, wr or srch pulse after pd | 0 errors | all five corners | schematic, extracted array |
| write_split (own) | every written cell at least half the supply towards its new value at the 50% fall of its own word line, least over the macro bench's 16 writes | 99.01 % | fs (99.11 tt, 99.19 ss, 99.08 ff, 99.28 sf) | macro bench, schematic, extracted array |
| latch_edge_margin (own) | at least 300 ps from a latch closing to the next pulse, and from a pulse ending to the next inputs, given at the hold time, moving a latch output | 401.4 ps | ff (487.0 tt, 676.1 ss, 573.8 sf, 647.6 fs) | schematic, extracted rows and replica |
| mask_errors (own) | no wrong flag in the masked searches of three rows | 0 | all five corners | latch_edges, schematic, extracted rows and replica |
| flag_glitches (own) | no flag crossing half the supply where it must hold | 0 | all five corners | extracted row |
| flag_errors (own) | no cycle of the glitch bench ending on the wrong side | 0 | all five corners | extracted row |
| vvdd_droop (own) | at most 60 mV at the search-line edge | 47.1 mV | ff, 85 C | extracted row |
| strobe_margin (own) | at least 55 ps, strobe less the row's own sense crossing, mean less 3 sigma of 20 samples at each corner | 174.9 ps | ff (235 tt, 363 ss, 255 sf, 299 fs) | extracted rows |
| tie_distance (own) | at most 15 um from any N+ area outside NWell to a substrate tie (LU.b) | 14.0 um | drawn row | layout |
| wide_spacing_margin (own) | at least 0 um beside wide metal | at least 1.0 um (no wide line with a neighbour within 1 um) | drawn row | layout |
| ml_wiring (own) | at most 18 fF of extracted wiring on the matchline | 16.7 fF | drawn row | extracted row |
| wl_wiring (own) | at most 17 fF of extracted wiring on the word line | 16.4 fF | drawn row | extracted row |
| storage_skew (own) | q and qb of every cell within 2% in extracted capacitance | 1.78 % | bit 0 | extracted row |
| search_delay (array, own) | at most 3.0 ns (2.0 ns stretch), single-bit miss on the farthest row and bit, both temperature ends | 1.8208 ns | ss, -20 C | extracted array (cam_array configuration) |
| DRC, LVS | zero DRC errors and an LVS match of the drawn row and of the drawn array | 0 errors, match | drawn row and array | layout |

All seven planted faults are caught in the same run. In the drawn row, a contact left out of one cell's
cross-coupling fails LVS, and in the drawn array the replica's SL15 drawn on into the array's SL15 fails LVS (rsl
and sl15 shorted). The strobe gate's replica input tied high and the search-line pull-ups drawn at 0.20 um
for 2.00 um (fault_circuit_model) both fail flag_glitches: the first with 1 glitch at every corner, the second
with 1 at four of the five corners and none at ff. A flag changes after the strobe and its latch delay, or rises at the strobe and falls again. The same slip,
run through the model bench on a patched copy at tt, moves the model's miss margin at the strobe from 315 mV to
-35 mV (doc/benches.rst). The SLB half of every column driver built without the mask (mask_left_out_of_slb) gives
5 wrong flags in the masked searches at every corner (mask_errors). In the sequencer, a precharge started from the
undelayed falling edge (fault_logic) gives 3,142 failures in logic_bench, and a pulse gate that takes the footer-loaded wake net in place of pd's own
inverter (pulse_gate_on_wake) gives 6, at the fast Liberty corner: with pd raised 0.30 ns into a write or a read, a
word select, and in the write wr, rose with ready already low.

The cell margins behind the two SNM rows, smallest lobe or smallest zero over every sample of the same run:

| Margin | Hold, at the retention bias | Read, at 1.08 V |
|---|---|---|
| SNM | 245.0 mV (sf, 85 C) | 149.0 mV (ff) |
| SVNM | 340.7 mV (fs, 85 C) | 318.6 mV (fs) |
| SINM | 7.3 uA (ss, -20 C) | 74.1 uA (fs) |

The retention bias, vvss, spans 0.250 V (fs, -20 C) to 0.411 V (sf, 85 C) over the 400 hold samples, with the
replica row's 16 cells on vvss beside the array's 256. That is 11 mV above the footer's 0.40 V budget at sf and
85 C, where the hold SNM row is still met by 155 mV. The retention current is 0.13 uA at fs (85 C) and 2.4 nA
at ss (-20 C).

doc/datasheet.rst describes the macro to an integrator, with its timing at every corner, margins, power and plots.

## The drawn row and array

![cam_array layout](doc/cam_array.png)

layout/cam_row.py draws the word row from the kit's PCells: 16 cells of 2.8 um by 4.7 um, two tap columns, dummy
devices at both ends and beside each tap, and ml_sense at the end next to bit 0, 82.7 um by 4.7 um in all. The rows
stack unmirrored at their 4.7 um pitch. layout/cam_array.py (picture above) stacks 16 of them and puts the replica
row 1.0 um below the last word, with column-line segments of its own: its word line on vss, its bitlines on vdd,
the search lines of bits 0 to 14 on vss and both search lines of bit 15 on rsl. The column lines run on Metal3
through the 16 rows, the rails are strapped on Metal4 over the two tap columns, and pre_b, iso, the strobe and
vvdd run down the sense column on Metal3. The array is 84.0 um by 80.9 um. The search-line drivers go above row 0,
so row 15 and bit 15 are the farthest from the drivers and from the sense.

| Drawn figure (signoff's own extraction, capacitance only) | Now | Before the redraw | Limit |
|---|---|---|---|
| Matchline wiring of a row (sum of the extracted capacitors on ml) | 16.7 fF | 26.1 fF | 18 fF |
| Word-line wiring of a row | 16.4 fF | 23.9 fF | 17 fF |
| q against qb, worst cell | 1.78% | 6.3% | 2% |
| Farthest N+ from a substrate tie (LU.b) | 14.0 um | 19.1 um | 15 um |
| Single-bit miss at ss, extracted row | 1.739 ns | 1.953 ns | 3.0 ns (2.0 ns stretch) |
| Single-bit miss at ss, farthest row and bit of the extracted array | 1.821 ns | | 3.0 ns (2.0 ns stretch) |

The figures of the redrawn row and the array come from the `.ci/run` of commit 0d88691 (signoff/cam_row.toml and
signoff/cam_array.toml, extracted), and those before the redraw from `signoff extract` and row_search at ss run by
hand on commit ddc4259. Every whole-macro bench (macro, wake, entry) simulates the array's extraction, and the
benches that hold a row alone (row_search, strobe, flag_glitch, latch_edges, model) the row's.

## Using the macro

| Port | Dir | Width | Description |
|---|---|---|---|
| clk | in | 1 | Clock, up to 50 MHz. Gated by pd at the input (clk OR pd), so it may run or stop in retention |
| pd | in | 1 | Power-down. Recommended within 3 ns after a rising edge, and it may rise at any moment: a word being written when pd rises in the high phase is undefined, every other word is kept. High enters retention at once. Its release is sampled at the next falling edge |
| search_en, write_en, read_en | in | 1 each | Operation for the cycle. Write wins over read, read over search |
| addr | in | 4 | Word for write and read |
| key | in | 16 | Search key |
| mask | in | 16 | High leaves that bit out of the search (both search lines of its column stay low, so every word matches there). Latched with the key, with its setup and hold. All low gives the plain binary search |
| wdata | in | 16 | Write data |
| match | out | 16 | High where the word equals the key. Each flag changes at most once in a search, at the replica strobe, and is valid 4 ns after the rising edge of a search, held until the next search. Low in retention and until the first search after wake-up |
| rdata | out | 16 | Word read, valid 2 ns after the falling edge of a read, held until the next read. Low in retention and until the first read after wake-up |
| ready | out | 1 | Rises at the falling edge where the release of pd is sampled. Falls at once when pd rises |
| vdd, vss | supply | | 1.08 to 1.32 V |

Every input, mask included, is captured in a latch that closes just after the rising edge and opens again after
the delayed falling edge, once every pulse has ended: set up 0.5 ns before the rising edge and held 0.5 ns after
it, at every corner (doc/datasheet.rst gives the margins behind these times). ready is a handshake: an operation may be held
from the release of pd, it is ignored while ready is low, and it is taken at the first rising edge with ready
high. pd may rise at any moment; a pd edge ends the pulses of the cycle but never starts one. `make pd-sweep`
(outside CI, run on commit e2f4457, schematic with extracted rows) raises pd at six moments of an idle cycle, a write and a read at tt and ss: no word changed at any of
the 36 points but the word being written in its own high phase. At one point, ss with pd 1 ns into a write, a wr
pulse that the rising edge had already launched reached the array 0.15 ns after pd at the pin and wrote nothing;
the sweep's pulse row counts it, and signoff/pending lists it (doc/benches.rst, Power-down at any moment).

A masked search is a group filter. With key 0x5A00 and mask 0x00FF only the high byte is compared, so every stored
address from 0x5A00 to 0x5AFF raises its flag, a device prefix of 256 addresses; with mask 0x0003 a key of 0x1234
finds the four addresses 0x1234 to 0x1237. The mask may change from one search to the next. The latch_edges bench
(schematic with extracted rows) runs four masked searches at every corner: the first search after a wake-up with
the low byte masked, every bit masked right after a plain search, the mask changed between two searches with one
bit compared on a miss, and one with its inputs at the setup time. mask_errors was 0 at every corner in the
`.ci/run` of commit 0d88691. The whole-macro benches search with the mask low, as the specification asks.

## Building and checking

The project needs these tools on the PATH: `signoff` (the project's sign-off, which judges every row of the
specification), ngspice 45, KLayout, Magic, netgen, Yosys with read_slang, Icarus Verilog, OpenROAD with its
stock flow under `$FLOW_HOME` (OpenSTA as `sta`), GNU make and Python 3 with numpy, pytest, matplotlib and the
klayout module. The kit is IHP SG13G2 under `$PDK_ROOT`.

    make all      # sequencer netlist from the RTL, the regular netlist levels, the decks, the drawn row's and array's GDS
    make check    # the test command: rebuild and compare, Python tests, signoff run on every configuration, pending list
    make plots    # the datasheet's plots, from their own runs (outside CI)
    make pd-sweep # pd raised at six moments of an idle cycle, a write and a read, at tt and ss (outside CI)

`make check` is what CI runs, through `.ci/run`. It prints signoff/pending, the list of every figure not yet met
and every part not yet built, each with its reason.

CI must take at most 200 CPU minutes, so that a 2-core machine finishes within CI's 120-minute limit. It does not
yet. The `.ci/run` of commit 0d88691, with the drawn array in every whole-macro run, took 411.3 CPU minutes (GNU
time, every child counted) and 63 minutes 7 s of wall time on 8 cores; the macro and wake benches took 226.6 of
them. On a 2-core machine of the same speed that is at least 206 minutes of wall time, over CI's 120. A later
`.ci/run` of commit a6771e1, with the same decks and layouts, took 396.2 CPU minutes and gave the same figures, and
the two of commit e27bc3a, which changed only documents, took 481.4 and 490.9 with the same figures and timepoints
(at least 246 minutes on 2 cores). CPU minutes belong to the machine: on the day of the run of commit a6771e1 the
benches that this work did not touch (hold_snm, read_snm) took 1.21 and 1.27 times the CPU that they took in the
`.ci/run` of commit f137cdf (303.0 CPU minutes), so the two totals do not compare closely. The counts do: the macro
bench ran its 65 whole-macro cycles in 7,801 to 8,152 timepoints a corner, against 7,878 to 8,164 on extracted rows
in that run, and the wake bench its 21 cycles in 2,209 to 2,294 against 2,230 to 2,291; what the array adds is
about 10% more devices in every whole-macro deck (its dummies), the array's own bench (22.8 CPU minutes) and a
longer entry run (12 ms, about 200 more timepoints a corner). The best total so far is 250.9 (commit e879cc8).
doc/benches.rst gives the cycles, timepoints and CPU of every bench, the array's and the mask's cost, and the step
limits judged at every corner beside the default.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the generated levels cam_array and cam16x16 (spice/gen_levels.py) |
| layout/ | the drawings of the word row (cam_row.py, which writes build/layout/cam_row.gds) and of the array (cam_array.py, build/layout/cam_array.gds), their pictures (plot_layouts.py), the layout rule script (rules.py) and the wiring sums of an extracted netlist (wiring.py) |
| rtl/ | the sequencer cam_ctrl in SystemVerilog, its synthesis script, which writes spice/cam_ctrl.sp, and the real-number model cam_model.sv |
| benches/ | hand-written ngspice decks under 200 lines with their generated include files (gen_benches.py, gen_row_benches.py, gen_array_bench.py, gen_hold_snm.py), the model's Icarus bench, and the sequencer's self-checking bench and reset test with their script run_logic.py |
| flow/ | the stock OpenROAD flow of the sequencer: its configuration, constraints and script run_flow.py |
| plots/ | one script for each plot of the datasheet |
| measure/ | Python measurement code that the benches' post scripts run, and the model bench (model_bench.py) |
| tests/ | tests of the measurement, model and layout rule code, and the planted faults (tests/faults/) |
| signoff/ | the sign-off configurations (cam16x16 for the macro, cam_row for the drawn row, cam_array for the drawn array), the locked limits, the array's own limits and the pending list |
| crossings/ | the configurations of the runs outside CI: the crossing runs (`make crossings`) and the pd sweep (`make pd-sweep`) |
| doc/ | the datasheet, design review, design failures and the testbenches with their run times, and the plots |
