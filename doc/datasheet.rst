cam16x16 datasheet
==================

cam16x16 is a binary content-addressable memory of 16 words by 16 bits, a hard macro on IHP SG13G2 built from
sg13_lv devices. It is the device-address filter of a wearable radio. A search compares a 16-bit key with every
stored word at once and raises one match flag for each word that equals it. Words are written and read back like
a small SRAM. Between radio bursts the macro sits in retention: the periphery is switched off behind a PMOS header,
and the array's latch ground (vvss) is lifted by a diode-connected footer, which cuts the array's leakage while
every cell keeps its bit. It runs from 1.08 to 1.32 V over -20 to 85 C at up to 50 MHz.

Every figure below names the run that made it and the view it comes from: the real-number model, the schematic
(hand-written transistor netlists and the sequencer on kit cells, with estimated wire loads), or the extracted
layout of the drawn word row and array. Unless a figure says otherwise, transistor and model figures come from the ``.ci/run`` of
commit 0d88691 on a fresh clone (2026-12-26), which ran ``signoff run`` on all three configurations. Every
whole-macro bench simulates the drawn array's extracted netlist, the replica row included, and every bench that
holds a row alone the extracted row.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 6 8 68

   * - Port
     - Dir
     - Width
     - Description
   * - clk
     - in
     - 1
     - Clock, up to 50 MHz. Gated by pd at the input (clk OR pd), so it may run or stop in retention.
   * - pd
     - in
     - 1
     - Power-down. Recommended: changed within 3 ns after a rising edge, in a cycle with no operation. It may rise
       at any other moment too (see Retention and wake-up). High enters retention at once. Its release is sampled
       at the next falling edge.
   * - search_en, write_en, read_en
     - in
     - 1 each
     - Operation of the cycle. Write wins over read, and read over search.
   * - addr
     - in
     - 4
     - Word for write and read.
   * - key
     - in
     - 16
     - Search key.
   * - mask
     - in
     - 16
     - High leaves that bit out of the search: both search lines of its column stay low, so every word matches in
       that bit. Latched with the key. Low on every bit gives the plain binary search.
   * - wdata
     - in
     - 16
     - Write data.
   * - match
     - out
     - 16
     - High where the word equals the key. A flag changes at most once in a search, when the replica strobe opens
       the flag latches, and holds until the next search. Low in retention and until the first search after
       wake-up.
   * - rdata
     - out
     - 16
     - Word read, captured by the column sense amplifiers at the falling edge of a read and held until the next
       read. Low in retention and until the first read after wake-up.
   * - ready
     - out
     - 1
     - Rises at the falling edge where the release of pd is sampled, and falls at once when pd rises.
   * - vdd, vss
     - supply
     -
     - 1.08 to 1.32 V.

Operation
---------

Every input is captured in a latch that opens at the delayed falling edge, about two kit delay cells after clk
falls, and closes just after the rising edge. The operation's pulses (srch, wr and the word line) rise one delay
cell after the clock, once every latch has closed, and fall with the clock, before any latch opens again. An input
must be steady from the setup time before the rising edge of clk to the hold time after it (see Timing). The
testbenches drive the inputs 1 ns after the rising edge, as a host register would, and the latch_edges bench at the
hold and setup times themselves.

**Search.** In the low phase every matchline is precharged to vvdd. At the rising edge the search-line drivers
raise SL or SLB of each column, and every cell whose bit differs opens a path from its matchline to ground. A
seventeenth word row, the replica, always has exactly one such path and a little extra capacitance. When its
matchline has fallen, the strobe opens all 16 flag latches at once, so a row's flag moves once and only after its
matchline has had the time of the slowest single-bit miss. At the falling edge the search lines fall and the
latches close. Precharge starts from a copy of the falling edge delayed by about two kit delay cells, so a
discharged matchline is never latched as a match.

**Write and read.** A write raises the addressed word line in the high phase while the write drivers pull BL or
BLB of every column low. A read raises the word line on bitlines precharged to vdd, and at the falling edge the
latch-type sense amplifier of each column fires and holds rdata. Both take the whole word.

**Masked search.** mask is captured with the key. Each column's latch holds its two search-line enables, key and
not mask for SL and not key and not mask for SLB, so a masked column raises neither search line, and no cell of
that column can open a path from its matchline. The timed path from srch to the search line is the same two-input
gate as in a plain search, and the replica's search line ignores the mask, so the strobe and the flag timing do not
change. A masked search is a group filter. With key 0x5A00 and mask 0x00FF only the high byte is compared, so every
word from 0x5A00 to 0x5AFF matches, a device prefix of 256 addresses. With mask 0x0003 a key of 0x1234 finds the
four words 0x1234 to 0x1237. An all-ones mask makes every word match, and each mask bit that is low compares its
bit as in a plain search. The mask may change from one search to the next, with the setup and hold times of the
key.

**Ready handshake.** ready is low in retention and rises at the falling edge where the release of pd is sampled.
An operation may be held from the release: it is ignored while ready is low and taken at the first rising edge
with ready high. An example at 50 MHz: pd falls 1 ns after a rising edge, ready rises at the next falling edge
9 ns later, and the search held on search_en is carried out in the cycle that starts 10 ns after that. The wait is
set by the clock, up to one period to the falling edge that samples the release and half a period more to the first
operation, so at a clock below 50 MHz the wake-up takes longer than the times given here.

Timing
------

The corners are those of the specification. ss and ff also take the kit's worst- and best-case resistors and
capacitors. Search-line edge to flag is the single-bit-miss delay of one word row (the row_search bench): from the
missing bit's search line at half supply to the falling flag at half supply, with the row and the replica
extracted, at both temperature ends of every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - 
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Supply, temperature of the corner
     - 1.20 V, 27 C
     - 1.08 V, -20 C
     - 1.32 V, 85 C
     - 1.08 V, -20 C
     - 1.08 V, 85 C
   * - Search-line edge to flag, single-bit miss, at -20 / 85 C (extracted row)
     - 0.983 / 1.005 ns
     - 1.740 / 1.692 ns
     - 0.638 / 0.676 ns
     - 1.344 / 1.300 ns
     - 1.279 / 1.267 ns
   * - Search-line edge to flag, single-bit miss on the farthest row and bit, at -20 / 85 C (extracted array)
     - 1.030 / 1.051 ns
     - 1.821 / 1.770 ns
     - 0.665 / 0.702 ns
     - 1.399 / 1.354 ns
     - 1.342 / 1.327 ns
   * - Search-line edge to strobe, at -20 / 85 C (extracted row)
     - 0.659 / 0.669 ns
     - 1.178 / 1.131 ns
     - 0.430 / 0.451 ns
     - 0.908 / 0.862 ns
     - 0.867 / 0.854 ns
   * - Search-line edge to flag, single-bit miss, at the corner's temperature (model)
     - 0.974 ns
     - 1.709 ns
     - 0.661 ns
     - 1.304 ns
     - 1.249 ns
   * - Release of pd to the first correct search, at 50 MHz, pd released 1 ns after a rising edge (schematic,
       extracted array)
     - 21.33 ns
     - 22.62 ns
     - 20.69 ns
     - 21.88 ns
     - 21.98 ns
   * - vvdd droop at the search-line edge, worse of -20 / 85 C (extracted row)
     - 43.8 mV
     - 39.2 mV
     - 47.1 mV
     - 38.8 mV
     - 38.2 mV

The specification allows 3.0 ns of search delay and 40 ns of wake-up. The whole-macro bench (macro) checks every
flag 9.5 and 19.5 ns after the rising edge of each search, and every rdata bit 4.0 and 9.5 ns after the falling
edge of each read, at every corner. It found no wrong flag or bit. The farthest row and bit of the array is 0.05 to
0.08 ns slower than the row bench's bit 12, from the longer search line and the neighbouring rows.

**Setup and hold.** Every input (the enables, addr, key, mask and wdata) must be steady from 0.5 ns before the rising
edge of clk to 0.5 ns after it, at every corner, both times taken at half supply on the pins. The latch_edges
bench drives the next inputs exactly 0.5 ns after each rising edge, as the complement of the current ones (mask
included), and two operations' inputs exactly 0.5 ns before their rising edge, and checks the written row's cells
and three rows' flags after each. Four of its eleven cycles are masked searches (see below). Its figures, from the
``.ci/run`` of commit 0d88691 (schematic with the extracted row and replica):

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - 
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Setup time, every input
     - 0.5 ns
     - 0.5 ns
     - 0.5 ns
     - 0.5 ns
     - 0.5 ns
   * - Hold time, every input
     - 0.5 ns
     - 0.5 ns
     - 0.5 ns
     - 0.5 ns
     - 0.5 ns
   * - Latest input latch closing after clk
     - 0.322 ns
     - 0.507 ns
     - 0.227 ns
     - 0.402 ns
     - 0.404 ns
   * - Latch closing after an input at the setup time has reached the latch output
     - 0.537 ns
     - 0.540 ns
     - 0.531 ns
     - 0.543 ns
     - 0.540 ns
   * - Pin to latch output, latch open
     - 0.222 ns
     - 0.344 ns
     - 0.157 ns
     - 0.269 ns
     - 0.290 ns
   * - clk to the flag at half supply, a hit after a miss and a miss in every bit after a hit
     - 2.153 ns
     - 3.476 ns
     - 1.572 ns
     - 2.733 ns
     - 2.787 ns
   * - Latch edge margin (at least 300 ps): latches closed to the first pulse at half supply, and last pulse
       at half supply to the first latch output moving
     - 487 / 789 ps
     - 676 / 1,077 ps
     - 401 / 647 ps
     - 574 / 875 ps
     - 648 / 1,025 ps
   * - Wrong flags in the masked searches (mask_errors, at most 0)
     - 0
     - 0
     - 0
     - 0
     - 0

The latest closing is now the key and mask latch's: its input stage is a clocked NOR of key and mask, with three
PMOS in series, and it closes about 30 ps later than the plain key latch did in the ``.ci/run`` of commit 9509f4f
(0.292 ns at tt, 0.468 ns at ss). The rising margin is smaller by about as much at every corner.

**Masked searches.** Four of latch_edges' eleven cycles are masked searches, on word 0's row and two rows that
hold fixed words: the first search after the release, held from it with the low byte masked, a group filter that
finds row 1 by its high byte alone; every bit masked, right after a plain search (every row matches); bit 0 alone
compared, the mask changed from the search before (row 1, which differs in bit 0, misses and the others hold); and
the high byte masked, with its inputs at the setup time and the complement of the previous mask standing until
then. Every flag was right at every corner (the last row of the table). The key and the mask share each enable
latch, so the margins above are the mask's as well.

An input that changes at the hold time reaches the latch after its own pin-to-latch delay, so the hold margin at
ss is that delay less the 7 ps by which the latest closing (0.507 ns) follows the 0.5 ns hold time: 0.337 ns. The least latch edge margin is at the rising
edge at every corner: the pulses rise one delay cell after the clock, and the delay cell is quickest at ff. That
delay cell also puts the flags later after clk than before this gate was added. In latch_edges the row's flag, on a
kit inverter and 20 fF, moves at most 3.48 ns after clk (ss); a single-bit miss, which that bench does not run,
is 0.04 to 0.09 ns slower than a miss in every bit on the extracted row (the model table in the testbench
notes). The whole-macro bench checks every flag 9.5 ns after the rising edge.

.. figure:: search_waves.png

   Matchline, replica matchline, strobe and flag of an exact search and a single-bit miss on bit 15, the bit
   farthest from the sense. ``signoff sim signoff/cam16x16.toml flag_glitch --corner tt`` (extracted rows), plotted
   by plots/search_waves.py.

The real-number model (rtl/cam_model.sv) reproduces the transistors' single-bit-miss delay within 1.4% to 3.0% at
the five corners, against 15% allowed. Its delay is flat from one mismatching bit on, because the strobe sets it,
and the transistors' is flat from two bits on.

.. figure:: model_delay.png

   Search delay against the number of mismatching bits, the model beside the extracted row, at every corner.
   ``signoff sim signoff/cam16x16.toml model --corner C``, plotted by plots/model_delay.py.

Retention and wake-up
---------------------

pd high acts at once, with nothing clocked. It gates clk off, resets the flags and rdata, clamps every search line,
word line and output low, opens the header and the footer switch, and holds the bitline precharge on. vvss then
rises until the diode-connected footer carries exactly the array's leakage.

**pd at any moment.** The recommended use is pd changed within 3 ns after a rising edge, in a cycle with no
operation. pd may also rise at any other moment, with any operation in progress or on the pins: it can end a
search, write or read pulse but never start one. If pd rises in the high phase of a write, that write is cut and
its word is undefined (old, new or a mix of both); every other word is kept. A write whose high phase has ended is
complete. A read that pd cuts changes no word, nor can a search, which drives no word line or bitline; the flags
and rdata are cleared with the rest. A pulse that the rising edge has already launched when pd arrives can still
reach the array as a short pulse before pd ends it: at ss, pd 1 ns after the rising edge of a write gave wr a
0.25 ns pulse to 0.98 V that began 0.15 ns after pd at the pin, and changed no bit. The entry bench raises pd in
the middle of the low phase after a write, with the next write (word 7, every bit inverted) on the pins, at every
corner, and the pd sweep raises it at six moments of a write, a read and an idle cycle at tt and ss, outside CI:

.. list-table::
   :header-rows: 1
   :widths: 26 36 38

   * - pd rises
     - Words
     - Pulses after pd at the pin
   * - entry bench: 5 ns into the low phase after a write, the next write on the pins (every corner)
     - none changed
     - none
   * - pd sweep: 0.2, 1 and 5 ns into the high phase and 0.2, 5 and 9 ns into the low phase of an idle cycle or a
       read (tt, ss)
     - none changed
     - none
   * - pd sweep: the same moments of a write (tt, ss)
     - none changed but the word written: old where pd rose 0.2 ns into the high phase (and 1 ns at ss), new from
       1 ns (tt) or 5 ns (ss) into the high phase on
     - none, but at ss with pd 1 ns into the high phase the launched pulse above

The entry figures are from the ``.ci/run`` of commit 0d88691 (schematic with the extracted array) and the sweep's
from ``make pd-sweep`` on commit e2f4457, before the mask and the drawn array (2026-12-25, schematic with extracted
rows); the testbench notes give every point.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Where
     - From
   * - Supply current in retention, clock running
     - 1.030 uA (limit 1.5 uA)
     - ff, 1.32 V, 85 C
     - wake bench, schematic with the extracted array
   * - Same, at the other corners
     - 0.130 uA (fs), 0.021 uA (tt), 0.005 uA (sf), 0.003 uA (ss)
     - the corner's own temperature
     - wake bench
   * - vvss in retention, 40 mismatch samples at every corner and temperature end
     - 0.250 to 0.411 V
     - fs, -20 C to sf, 85 C
     - hold_snm bench, schematic
   * - Release to the first correct search
     - 20.7 to 22.6 ns (limit 40 ns)
     - ff to ss, at 50 MHz, pd released 1 ns after a rising edge
     - wake bench
   * - Least distance of a storage-node pair from the separatrix during wake-up
     - 529.7 mV
     - sf
     - wake bench

The retention bias at sf and 85 C is 11 mV above the 0.40 V that the footer was designed for. The hold SNM row is
still met there by 155 mV.

.. figure:: retention.png

   Retention current of the array's 272 cells and the bitline precharge from vdd, and vvss, at both temperature
   ends of every corner, without mismatch. ``signoff sim signoff/cam16x16.toml hold_snm --corner tt,ss,ff,sf,fs
   --at temp=-20,85 --samples 0``, plotted by plots/retention.py.

.. figure:: wake_nodes.png

   Storage-node pairs of every cell through retention and wake-up against the separatrix q = qb.
   ``signoff sim signoff/cam16x16.toml wake --corner sf``, plotted by plots/wake_nodes.py.

Margins
-------

.. list-table::
   :header-rows: 1

   * - Margin
     - Value
     - Where
     - From
   * - Hold SNM at the retention bias, worst of 40 samples
     - 245.0 mV (limit 90 mV)
     - sf, 85 C
     - hold_snm, schematic
   * - Read SNM at 1.08 V, worst of 40 samples
     - 149.0 mV (limit 80 mV)
     - ff
     - read_snm, schematic
   * - Strobe margin: strobe less the row's own sense crossing, single-bit miss on bit 15, mean less 3 sigma of
       20 samples at each corner
     - 174.9 ps (own limit 55 ps); 235 ps at tt, 363 at ss, 255 at sf, 299 at fs
     - ff
     - strobe, one search from a stored state, extracted rows (cam_row configuration)
   * - Matching matchline above the sense trip point at the strobe, and single-bit-miss matchline below it
     - 464 to 528 mV, and 295 to 380 mV
     - sf is the least of both
     - model
   * - Flag crossings where a flag must hold, in every order of match and miss and after iso
     - 0
     - every corner
     - flag_glitch, extracted row

With the redrawn row the strobe margin rose at every corner (174.9 against 146.8 ps at ff, and 235 against 183 ps
at tt, in the ``.ci/run`` of commit f137cdf before the redraw). The row's and the replica's matchlines lost the same
wiring, so the strobe moved earlier with the row's own crossing; the 20 mismatch samples of the two runs are not
the same draw, so part of the change may be the draw.

.. figure:: butterflies.png

   Hold butterflies at the retention bias (sf, 85 C) and read butterflies (ff, 1.08 V) of the 40 mismatch
   samples. ``signoff sim signoff/cam16x16.toml hold_snm --corner sf --at temp=85 --samples 40`` and ``read_snm
   --corner ff --at vdd=1.08 --samples 40``, plotted by plots/butterflies.py.

Power
-----

Searches at 1.2 V and 50 MHz draw 171.0 uW at tt (the macro bench's 32 search cycles, mask low, schematic with the
extracted array, ``.ci/run`` of commit 0d88691), against 300 uW allowed. The redrawn row's lighter matchline took
it from 180.5 uW (extracted rows of the row before, run side by side at tt). The retention current is given
above.

Sequencer
---------

cam_ctrl (rtl/cam_ctrl.sv) is written from 61 kit standard cells and sits on the always-on vdd. Its pulses are an
and4 of the clock, the clock one delay cell later, pd through an inverter of its own and ready, so a pulse rises
only after every input latch has closed, and a pd edge can end a pulse but never start one. gclk, which opens the
column drivers' latches, is an inverter on the stretched clock, so those latches open at the delayed falling edge,
as the sequencer's own do, after every pulse has fallen.

Its self-checking bench (``python3 benches/run_logic.py bench``) runs it in Icarus with the kit cells' delays from
the fast and the slow Liberty, written by OpenSTA with the SDC's output loads, around a behavioural array whose 16
flags come from rtl/cam_model.sv with the typical parameters. It writes, searches plain and masked and reads, enters and leaves
retention with an operation held from the release (a masked search among them), and raises pd at 14 moments of a write, a read and an idle cycle
with the next write on the pins. It checks that no pulse or word select rises while ready is low or, unless the
edge before pd launched it, while pd is high; that no pulse is high while an input latch is open; that the
precharge starts at least 0.5 ns after the falling edge of clk; and that every word, flag and rdata is right. It
reported no failure in the ``.ci/run`` of commit 0d88691. The least precharge delay was 0.852 ns (fast Liberty) and 2.167 ns (slow), the
least time from the latches closing to a pulse 0.352 ns and 0.845 ns, and from the pulses falling to a latch
opening 0.498 ns and 1.207 ns. The reset test (``python3 benches/run_logic.py reset``) holds pd high from time zero
and found no unknown output. The kit's stock OpenROAD flow (``python3 flow/run_flow.py``) places and routes it with
the slow and fast Liberty corners in one run and a 5% derate. It routed with no violation, and its worst slack was
0.534 ns at the slow corner and 0.339 ns at the fast one.

The drawn row and array
-----------------------

.. figure:: cam_array.png

   The drawn array (layout/cam_array.py, plotted by layout/plot_layouts.py): 16 word rows with ml_sense on the left,
   the two tap columns with their Metal4 rail straps, and the replica row apart at the bottom.

.. figure:: cam_row.png

   One drawn word row (layout/cam_row.py, plotted by layout/plot_layouts.py).

The word row is 82.7 um by 4.7 um: 16 cells of 2.8 um by 4.7 um, two tap columns, dummy devices at both ends and
beside each tap, and the matchline sense at the end next to bit 0. The array stacks 16 rows unmirrored at 4.7 um
and puts the replica row 1.0 um below the last word with column segments of its own, 84.0 um by 80.9 um in all.
Both have no DRC error and match their schematics in LVS. In signoff's extraction of one row (capacitance only) the
matchline carries 16.7 fF of wiring and the word line 16.4 fF, and a cell's q and qb differ by at most 1.78%. The
farthest N+ area from a substrate tie lies 14.0 um away, against the 20 um of the kit's latch-up rule.

The single-bit miss on the farthest row and bit of the extracted array, search-line edge at the array's edge to
the flag, is the array's own figure, at most 3.0 ns with 2.0 ns as a stretch (signoff/cam_array.toml in the
``.ci/run`` of commit 0d88691, extracted array):

.. list-table::
   :header-rows: 1

   * - Corner
     - -20 C
     - 85 C
   * - tt
     - 1.030 ns
     - 1.051 ns
   * - ss
     - 1.821 ns
     - 1.770 ns
   * - ff
     - 0.665 ns
     - 0.702 ns
   * - sf
     - 1.399 ns
     - 1.354 ns
   * - fs
     - 1.342 ns
     - 1.327 ns

In that bench every row searches at once, so vvdd droops more than in the row bench: by up to 57.5 mV at ff and
85 C (51.2 at tt, 43.9 at ss, 44.4 at sf, 45.2 at fs), where the row bench's own row allows 60 mV. The array bench
prints the droop and no row judges it there.

The search-line drivers, the bitline periphery, ml_strobe and the sequencer are not drawn yet, so the macro's
figures come from the extracted array with those blocks as schematics.
