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
layout of the drawn word row. Unless a figure says otherwise, transistor and model figures come from the ``.ci/run`` of
commit f137cdf on a fresh clone (2026-12-25), which ran ``signoff run`` on both configurations. The word row, the replica
row included, is simulated from its extracted netlist in every bench that holds it.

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
9 ns later, and the search held on search_en is carried out in the cycle that starts 10 ns after that.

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
     - 1.095 / 1.115 ns
     - 1.954 / 1.893 ns
     - 0.709 / 0.748 ns
     - 1.519 / 1.462 ns
     - 1.422 / 1.405 ns
   * - Search-line edge to strobe, at -20 / 85 C (extracted row)
     - 0.763 / 0.769 ns
     - 1.376 / 1.313 ns
     - 0.495 / 0.517 ns
     - 1.059 / 1.002 ns
     - 1.004 / 0.986 ns
   * - Search-line edge to flag, single-bit miss, at the corner's temperature (model)
     - 1.060 ns
     - 1.878 ns
     - 0.715 ns
     - 1.435 ns
     - 1.362 ns
   * - Release of pd to the first correct search (schematic, extracted rows)
     - 21.43 ns
     - 22.83 ns
     - 20.79 ns
     - 22.06 ns
     - 22.09 ns
   * - vvdd droop at the search-line edge, worse of -20 / 85 C (extracted row)
     - 43.8 mV
     - 39.2 mV
     - 47.2 mV
     - 38.8 mV
     - 38.5 mV

The specification allows 3.0 ns of search delay and 40 ns of wake-up. The whole-macro bench (macro) checks every
flag 9.5 and 19.5 ns after the rising edge of each search, and every rdata bit 4.0 and 9.5 ns after the falling
edge of each read, at every corner. It found no wrong flag or bit. At tt the flag of a single-bit miss falls about 1.35 ns
after the clock's rising edge at the row benches' control buffers (the flag_glitch bench, see the first plot).

**Setup and hold.** Every input (the enables, addr, key, mask and wdata) must be steady from 0.5 ns before the rising
edge of clk to 0.5 ns after it, at every corner, both times taken at half supply on the pins. The latch_edges
bench drives the next inputs exactly 0.5 ns after each rising edge, as the complement of the current ones (mask
included), and two operations' inputs exactly 0.5 ns before their rising edge, and checks the written row's cells
and three rows' flags after each. Four of its eleven cycles are masked searches (see below). Its figures, from the
``.ci/run`` of commit f137cdf (schematic with the extracted row and replica):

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
     - 2.244 ns
     - 3.637 ns
     - 1.629 ns
     - 2.854 ns
     - 2.901 ns
   * - Latch edge margin (at least 300 ps): latches closed to the first pulse at half supply, and last pulse
       at half supply to the first latch output moving
     - 487 / 773 ps
     - 676 / 1,049 ps
     - 401 / 640 ps
     - 574 / 860 ps
     - 648 / 989 ps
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
kit inverter and 20 fF, moves at most 3.64 ns after clk (ss); a single-bit miss, which that bench does not run,
is 0.04 to 0.09 ns slower than a miss in every bit on the extracted row (the model table in the testbench
notes). The whole-macro bench checks every flag 9.5 ns after the rising edge.

.. figure:: search_waves.png

   Matchline, replica matchline, strobe and flag of an exact search and a single-bit miss on bit 15, the bit
   farthest from the sense. ``signoff sim signoff/cam16x16.toml flag_glitch --corner tt`` (extracted rows), plotted
   by plots/search_waves.py.

The real-number model (rtl/cam_model.sv) reproduces the transistors' single-bit-miss delay within 3.0% to 5.5% at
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

The entry figures are from the ``.ci/run`` of commit f137cdf (with the mask's latches) and the sweep's from ``make
pd-sweep`` on commit e2f4457, before the mask (2026-12-25), both on the schematic with extracted rows; the testbench notes
give every point.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Where
     - From
   * - Supply current in retention, clock running
     - 1.029 uA (limit 1.5 uA)
     - ff, 1.32 V, 85 C
     - wake bench, schematic with extracted rows
   * - Same, at the other corners
     - 0.130 uA (fs), 0.021 uA (tt), 0.005 uA (sf), 0.002 uA (ss)
     - the corner's own temperature
     - wake bench
   * - vvss in retention, 40 mismatch samples at every corner and temperature end
     - 0.250 to 0.411 V
     - fs, -20 C to sf, 85 C
     - hold_snm bench, schematic
   * - Release to the first correct search
     - 20.8 to 22.8 ns (limit 40 ns)
     - ff to ss
     - wake bench
   * - Least distance of a storage-node pair from the separatrix during wake-up
     - 528.4 mV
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
     - 146.8 ps (own limit 55 ps); 183 ps at tt, 251 at ss, 165 at sf, 232 at fs
     - ff
     - strobe, one search from a stored state, extracted rows (cam_row configuration)
   * - Matching matchline above the sense trip point at the strobe, and single-bit-miss matchline below it
     - 465 to 529 mV, and 261 to 326 mV
     - sf is the least of both
     - model
   * - Flag crossings where a flag must hold, in every order of match and miss and after iso
     - 0
     - every corner
     - flag_glitch, extracted row

The strobe margin's mean did not move with the mask (266.1 ps before and 267.2 ps after it at ff, ``signoff sim``
of the strobe bench on commits 9509f4f and 5bdc42b side by side, extracted rows), but its mean less 3 sigma went
from 163.4 to 146.8 ps at ff and by 38 to 109 ps at the other corners: the 20 mismatch samples are not the same
draw once the mask's devices are in the deck (the sigma of the strobe time went from 14.3 to 10.9 ps at ff, and
that of the row's sense crossing from 11.1 to 12.4 ps). Twenty samples fix a sigma to about 16%. The means at the
other corners were not compared, so the drop there is not shown to be of the draw alone.

.. figure:: butterflies.png

   Hold butterflies at the retention bias (sf, 85 C) and read butterflies (ff, 1.08 V) of the 40 mismatch
   samples. ``signoff sim signoff/cam16x16.toml hold_snm --corner sf --at temp=85 --samples 40`` and ``read_snm
   --corner ff --at vdd=1.08 --samples 40``, plotted by plots/butterflies.py.

Power
-----

Searches at 1.2 V and 50 MHz draw 180.5 uW at tt (the macro bench's 32 search cycles, mask low, schematic with
extracted rows, ``.ci/run`` of commit f137cdf), against 300 uW allowed. The mask's enable latches added about 4 uW
(176.2 uW before them, run side by side at tt). The retention current is given above.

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
reported no failure in the ``.ci/run`` of commit f137cdf. The least precharge delay was 0.852 ns (fast Liberty) and 2.167 ns (slow), the
least time from the latches closing to a pulse 0.352 ns and 0.845 ns, and from the pulses falling to a latch
opening 0.498 ns and 1.207 ns. The reset test (``python3 benches/run_logic.py reset``) holds pd high from time zero
and found no unknown output. The kit's stock OpenROAD flow (``python3 flow/run_flow.py``) places and routes it with
the slow and fast Liberty corners in one run and a 5% derate. It routed with no violation, and its worst slack was
0.534 ns at the slow corner and 0.339 ns at the fast one.

The drawn row
-------------

.. figure:: cam_row.png

   The drawn word row (layout/cam_row.py, plotted by layout/plot_row.py).

The word row is 78.9 um by 3.9 um: 16 cells of 2.8 um by 3.9 um, two tap columns, and the matchline sense at the
end next to bit 0. It has no DRC error and matches its schematic in LVS. The extracted matchline wiring is 26.1 fF,
and the whole matchline, devices included, is 47 fF in the model bench's sweep of the extracted row at tt. The farthest N+ area from a
substrate tie lies 19.1 um away, against the 20 um of the kit's latch-up rule. The replica row is a second
instance of the same drawn row. The array, the column periphery, ml_strobe and the sequencer are not drawn as
one macro.
