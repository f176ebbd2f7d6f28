`timescale 1ns / 1ps

// Self-checking bench of cam_ctrl with SDF timing, a behavioural array with cam_model flags, and a host.
module logic_bench;

  localparam real Period = 20.0;
  localparam real HostDelay = 1.0;
  localparam real PrechargeDelay = 0.5;
  localparam real ResetSettle = 5.0;
  localparam int Patience = 4;
  localparam real EntrySettle = 2.0;

  // host registers
  logic clk = 1'b0;
  logic pd = 1'b1;
  logic search_en = 1'b0, write_en = 1'b0, read_en = 1'b0;
  logic [3:0] addr = 4'h0;
  logic [15:0] key = 16'h0000, mask = 16'h0000, wdata = 16'h0000;
  bit clock_enable = 1'b1;

  // sequencer outputs
  wire gclk, iso, sleep, wake, pre_b, srch, wr, sae, ready;
  wire [15:0] ws;

  // array
  logic [15:0] key_held, mask_held, data_held, bitline, rdata;
  logic [15:0][15:0] stored;
  wire [15:0] match;

  // checking
  int failures = 0;
  bit armed = 1'b0;
  logic [15:0][15:0] words, other_words;
  logic [15:0] expected_match = '0, expected_rdata = '0, other_rdata = '0;
  realtime clock_fall = 0.0;
  realtime least_precharge_delay = Period;
  bit active_fall = 1'b0;
  bit double_select = 1'b0, in_retention = 1'b0, latch_open = 1'b0;
  realtime pd_rise = -Period, pulses_fell = 0.0, longest_tail = 0.0;
  realtime closed_at[2] = '{0.0, 0.0};
  realtime least_close_to_pulse[2] = '{Period, Period}, least_pulse_to_open[2] = '{Period, Period};
  int tails = 0, closings = 0, openings = 0;
  string sdf_path;

  cam_ctrl dut (
      .clk, .pd, .search_en, .write_en, .read_en,
      .addr0(addr[0]), .addr1(addr[1]), .addr2(addr[2]), .addr3(addr[3]),
      .gclk, .iso, .sleep, .wake, .pre_b, .srch, .wr, .sae,
      .ws0(ws[0]), .ws1(ws[1]), .ws2(ws[2]), .ws3(ws[3]), .ws4(ws[4]), .ws5(ws[5]), .ws6(ws[6]), .ws7(ws[7]),
      .ws8(ws[8]), .ws9(ws[9]), .ws10(ws[10]), .ws11(ws[11]), .ws12(ws[12]), .ws13(ws[13]), .ws14(ws[14]),
      .ws15(ws[15]), .ready
  );

  initial begin
    if (!$value$plusargs("sdf=%s", sdf_path)) begin
      $display("ERROR: logic_bench: no +sdf=PATH given");
      $finish;
    end
    $sdf_annotate(sdf_path, dut);
  end

  string step = "";

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0.3f ns: %s%s", $realtime, step, message);
  endtask

  // Search-line and write drivers
  // Their key, mask and data latches are transparent while gclk is low, so one left open in a pulse shows as a
  // wrong word. cam_model reads the key and mask only at the rising edge of srch, and the latch check covers
  // the rest.
  always @(gclk, key, mask, wdata)
    if (gclk !== 1'b1) begin
      key_held = gclk === 1'b0 ? key : 'x;
      mask_held = gclk === 1'b0 ? mask : 'x;
      data_held = gclk === 1'b0 ? wdata : 'x;
    end

  // Cells and flags
  for (genvar w = 0; w < 16; w++) begin : g_word
    always @(wr, ws[w], data_held)
      if (wr === 1'b1 && ws[w] === 1'b1) stored[w] = data_held;
      else if ((wr & ws[w]) !== 1'b0) stored[w] = 'x;

    cam_model row (.pre_b, .srch, .iso, .key(key_held), .mask(mask_held), .word(stored[w]), .match(match[w]));
  end

  // Bitlines and sense amplifiers
  // The split exists only while the precharge is off. A sense amplifier that fires on precharged or
  // doubly selected bitlines resolves at random, which the bench shows as x.
  function automatic int selected(input logic [15:0] select);
    for (int w = 0; w < 16; w++) if (select[w]) return w;
    return 0;
  endfunction

  always @* begin
    if (pre_b !== 1'b1) bitline = 'x;
    else if (ws !== '0) begin
      if (!$onehot(ws)) bitline = 'x;
      else if (wr === 1'b1) bitline = data_held;
      else if (wr === 1'b0) bitline = stored[selected(ws)];
      else bitline = 'x;
    end
  end

  always @(posedge sae or posedge iso) rdata <= iso ? '0 : bitline;

  // Clock, 50 MHz, stopped when the host asks
  initial begin
    #(Period / 2);
    forever begin
      if (!clock_enable) wait (clock_enable);
      clk = 1'b1;
      #(Period / 2) clk = 1'b0;
      #(Period / 2);
    end
  end

  initial #ResetSettle armed = 1'b1;

  // Pulses around pd
  // pd may cut a pulse but never start one. A pulse can still reach the pins just after pd rises when a
  // clock edge before pd launched it: that of the operation taken at the last rising edge, in the high
  // phase, or sae after a read's falling edge. Any other pulse that rises while pd is high or ready is
  // low fails, and every pulse must have ended when retention is checked.
  wire [18:0] pulses = {srch, wr, sae, ws};
  logic [18:0] pulses_before = '0, high_phase_pulses = '0, low_phase_pulses = '0, launched = '0;

  always @(posedge clk)
    if (ready === 1'b1 && pd === 1'b0) begin
      if (write_en) high_phase_pulses = {3'b010, 16'h0001 << addr};
      else if (read_en) high_phase_pulses = {3'b000, 16'h0001 << addr};
      else if (search_en) high_phase_pulses = {3'b100, 16'h0000};
      else high_phase_pulses = '0;
      low_phase_pulses = !write_en && read_en ? {3'b001, 16'h0000} : '0;
    end else {high_phase_pulses, low_phase_pulses} = '0;

  always @(posedge pd) begin
    pd_rise = $realtime;
    launched = clk === 1'b1 ? high_phase_pulses : low_phase_pulses;
  end

  always @(pulses) begin
    for (int b = 0; b < 19; b++)
      if (armed && pulses_before[b] === 1'b0 && pulses[b] !== 1'b0 &&
          (ready !== 1'b1 || pd !== 1'b0 && launched[b] !== 1'b1))
        fail($sformatf("a pulse that no clock edge launched rose with ready %b, pd %b: srch %b, wr %b, sae %b, ws %h",
                       ready, pd, srch, wr, sae, ws));
    if (armed && pd === 1'b1 && pulses_before !== '0 && pulses === '0) begin
      tails++;
      if ($realtime - pd_rise > longest_tail) longest_tail = $realtime - pd_rise;
    end
    pulses_before = pulses;
  end

  // Nothing leaves its retention level while pd is high and ready low.
  wire [24:0] levels = {gclk, iso, sleep, wake, pre_b, srch, wr, sae, ws, ready};
  localparam logic [24:0] RetentionLevels = {5'b11100, 20'h00000};
  logic [24:0] levels_before = '0;

  always @(levels) begin
    in_retention = pd === 1'b1 && ready === 1'b0;
    for (int b = 0; b < 25; b++)
      if (armed && in_retention && levels_before[b] === RetentionLevels[b] && levels[b] !== RetentionLevels[b])
        fail($sformatf({"an output left its retention level: gclk %b, iso %b, sleep %b, wake %b, pre_b %b, ",
                        "srch %b, wr %b, sae %b, ws %h, ready %b"}, gclk, iso, sleep, wake, pre_b, srch, wr, sae,
                       ws, ready));
    levels_before = levels;
  end

  // Input latches closed around every pulse
  // The sequencer's latches are transparent while stretch is low, the drivers' while gclk is low.
  wire stretch = dut.stretch;
  wire [1:0] closed = {gclk, stretch};
  wire pulse = srch | wr | (|ws);

  always @(closed, pulse) begin
    if (armed && pulse !== 1'b0 && closed !== 2'b11) begin
      if (!latch_open)
        fail($sformatf("an input latch open in a pulse: stretch %b, gclk %b, srch %b, wr %b, ws %h",
                       stretch, gclk, srch, wr, ws));
      latch_open = 1'b1;
    end else latch_open = 1'b0;
  end

  for (genvar g = 0; g < 2; g++) begin : g_latches
    always @(posedge closed[g]) closed_at[g] = $realtime;

    always @(negedge closed[g])
      if (armed && pulse === 1'b0) begin
        openings++;
        if ($realtime - pulses_fell < least_pulse_to_open[g]) least_pulse_to_open[g] = $realtime - pulses_fell;
      end
  end

  always @(posedge pulse)
    if (armed && closed === 2'b11) begin
      closings++;
      for (int g = 0; g < 2; g++)
        if ($realtime - closed_at[g] < least_close_to_pulse[g]) least_close_to_pulse[g] = $realtime - closed_at[g];
    end

  always @(negedge pulse) pulses_fell = $realtime;

  always @(ws) begin
    if (armed && $countones(ws) > 1) begin
      if (!double_select) fail($sformatf("more than one word select: ws %h", ws));
      double_select = 1'b1;
    end else double_select = 1'b0;
  end

  // Precharge after the delayed falling edge
  always @(negedge clk) begin
    clock_fall = $realtime;
    active_fall = ready === 1'b1 && pd === 1'b0;
  end

  always @(negedge pre_b)
    if (armed && pd === 1'b0) begin
      if (clk === 1'b0 && $realtime - clock_fall < least_precharge_delay)
        least_precharge_delay = $realtime - clock_fall;
      if (clk !== 1'b0) fail("pre_b fell in the high phase of clk");
      else if ($realtime - clock_fall < PrechargeDelay)
        fail($sformatf("pre_b fell %0.3f ns after the falling edge of clk, under %0.1f ns",
                       $realtime - clock_fall, PrechargeDelay));
    end

  always @(posedge clk)
    if (armed && active_fall && pd === 1'b0 && pre_b !== 1'b0)
      fail("no precharge in the low phase before this rising edge");

  // Flags and rdata against the words written
  // iso clears them through wake and the ready flop, so an edge just after pd rose is left out.
  always @(posedge clk)
    if (armed && !(pd === 1'b1 && $realtime - pd_rise < EntrySettle)) begin
      for (int w = 0; w < 16; w++)
        if (match[w] !== expected_match[w])
          fail($sformatf("flag %0d is %b, expected %b", w, match[w], expected_match[w]));
      if (rdata !== expected_rdata && rdata !== other_rdata)
        fail($sformatf("rdata is %h, expected %h", rdata, expected_rdata));
    end

  // Host
  function automatic logic [15:0] pattern(input int w);
    case (w)
      0: return 16'h3A5C;
      1: return 16'hC5A3;
      2: return 16'h0F0F;
      3: return 16'hF0F0;
      4: return 16'h1234;
      5: return 16'hEDCB;
      6: return 16'h8001;
      7: return 16'h7FFE;
      8: return 16'hAAAA;
      9: return 16'h5555;
      10: return 16'h0000;
      11: return 16'hFFFF;
      12: return 16'h6C93;
      13: return 16'h936C;
      14: return 16'h0180;
      default: return 16'hFE7F;
    endcase
  endfunction

  // Called 1 ns after a rising edge. The inputs are held until a rising edge finds ready high, as the
  // handshake asks, and the scoreboard follows the operation that was taken: write over read over search.
  task automatic operate(input logic search, input logic write, input logic read, input logic [3:0] address,
                         input logic [15:0] key_value, input logic [15:0] mask_value,
                         input logic [15:0] data_value, output int waited);
    bit taken;
    search_en = search;
    write_en = write;
    read_en = read;
    addr = address;
    key = key_value;
    mask = mask_value;
    wdata = data_value;
    waited = 0;
    do begin
      @(posedge clk);
      taken = ready === 1'b1;
      #HostDelay;
      waited++;
    end while (!taken && waited < Patience);
    if (!taken) fail($sformatf("operation not taken in %0d cycles", Patience));
    else if (write) {words[address], other_words[address]} = {2{data_value}};
    else if (read) {expected_rdata, other_rdata} = {words[address], other_words[address]};
    else if (search) for (int w = 0; w < 16; w++) expected_match[w] = ((words[w] ^ key_value) & ~mask_value) == 0;
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] value);
    int waited;
    operate(1'b0, 1'b1, 1'b0, address, ~value, mask, value, waited);
  endtask

  task automatic read_word(input logic [3:0] address);
    int waited;
    operate(1'b0, 1'b0, 1'b1, address, ~key, mask, ~wdata, waited);
  endtask

  task automatic search_key(input logic [15:0] value);
    int waited;
    operate(1'b1, 1'b0, 1'b0, ~addr, value, 16'h0000, ~value, waited);
  endtask

  task automatic search_masked(input logic [15:0] value, input logic [15:0] mask_value);
    int waited;
    operate(1'b1, 1'b0, 1'b0, ~addr, value, mask_value, ~value, waited);
  endtask

  // No operation, with every other input moving
  task automatic idle();
    int waited;
    operate(1'b0, 1'b0, 1'b0, ~addr, ~key, ~mask, ~wdata, waited);
  endtask

  task automatic check_retention();
    if ({iso, sleep, wake, ready, pre_b, gclk, pulses} !== {6'b110001, 19'h0})
      fail($sformatf("in retention iso %b, sleep %b, wake %b, ready %b, pre_b %b, gclk %b, pulses %h",
                     iso, sleep, wake, ready, pre_b, gclk, pulses));
  endtask

  // pd rises 1 ns after a rising edge, in a cycle with no operation
  task automatic enter_retention();
    pd = 1'b1;
    search_en = 1'b0;
    write_en = 1'b0;
    read_en = 1'b0;
    expected_match = '0;
    expected_rdata = '0;
    #(Period / 2);
    check_retention();
  endtask

  // Enables move too: the sequencer must ignore them until ready.
  task automatic hold_retention(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #HostDelay;
      {search_en, write_en, read_en} = {search_en, write_en, read_en} + 3'd1;
      addr = addr + 4'd5;
      key = ~key;
      mask = {mask[14:0], ~mask[15]};
      wdata = {wdata[14:0], ~wdata[15]};
      check_retention();
    end
  endtask

  // The first operation is held from the release and must be taken at the rising edge after the
  // falling edge that samples the release.
  task automatic release_with(input logic search, input logic write, input logic read,
                              input logic [3:0] address, input logic [15:0] value,
                              input logic [15:0] mask_value);
    int waited;
    pd = 1'b0;
    operate(search, write, read, address, value, mask_value, value, waited);
    if (waited != 1) fail($sformatf("the operation held from the release waited %0d cycles for ready", waited));
  endtask

  // pd at any moment
  // pd rises at a set time after the rising edge that takes a write, a read or no operation, while the next
  // write (word 7, every bit inverted) is on the pins from the host's usual 1 ns. After a release the array
  // must hold every word, except that a write cut in its high phase may leave its word old or new.
  localparam int PdMoments = 14;

  function automatic realtime pd_moment(input int index);
    case (index)
      0: return 0.05;
      1: return 0.1;
      2: return 0.2;
      3: return 0.3;
      4: return 0.5;
      5: return 1.0;
      6: return 5.0;
      7: return 10.05;
      8: return 10.1;
      9: return 10.2;
      10: return 10.3;
      11: return 10.5;
      12: return 15.0;
      default: return 19.5;
    endcase
  endfunction

  task automatic power_down_at(input int kind, input int target, input realtime moment);
    logic [3:0] address;
    logic [15:0] old_value;
    int waited;
    address = target >= 7 ? target + 1 : target;
    old_value = words[address];
    search_en = 1'b0;
    write_en = kind == 0;
    read_en = kind == 1;
    addr = kind == 2 ? ~addr : address;
    key = ~key;
    wdata = ~words[address];

    @(posedge clk);
    step = $sformatf("(pd %0.2f ns into a %s) ", moment, kind == 0 ? "write" : kind == 1 ? "read" : "idle cycle");
    if (ready !== 1'b1) fail("no ready at the rising edge before pd");
    if (kind == 0) begin
      {words[address], other_words[address]} = {wdata, moment < Period / 2 ? old_value : wdata};
    end
    fork
      begin
        #moment pd = 1'b1;
        {expected_match, expected_rdata, other_rdata} = '0;
      end
      begin
        #HostDelay;
        write_en = 1'b1;
        read_en = 1'b0;
        addr = 4'd7;
        wdata = ~words[7];
      end
    join

    @(posedge clk);
    #HostDelay;
    write_en = 1'b0;
    check_retention();
    for (int w = 0; w < 16; w++)
      if (stored[w] !== words[w] && stored[w] !== other_words[w])
        fail($sformatf("word %0d holds %h, expected %h", w, stored[w], words[w]));
    hold_retention(1);
    release_with(1'b0, 1'b0, 1'b0, ~addr, ~key, 16'h0000);
    for (int w = 0; w < 16; w++) read_word(w);
    if (words[address] !== other_words[address]) write_word(address, words[address]);
    step = "";
  endtask

  initial begin
    int waited;

    // pd high from time zero, then a write held from the release
    repeat (3) @(posedge clk);
    #HostDelay;
    release_with(1'b0, 1'b1, 1'b0, 4'd0, pattern(0), 16'h0000);

    for (int w = 1; w < 16; w++) write_word(w, pattern(w));

    // Exact and single-bit-miss searches back to back
    for (int w = 0; w < 16; w += 5) begin
      search_key(pattern(w));
      search_key(pattern(w) ^ (16'h0001 << ((5 * w + 3) % 16)));
    end

    // Masked searches
    // The first takes the key of the plain miss just before it, so only the mask turns row 15 into a match.
    // The words come in complementary pairs, so one unmasked bit splits the rows eight to eight. The rows that
    // agree with the key there keep the flags of the all-masked search, and the rest fall.
    search_masked(pattern(15) ^ 16'h4000, 16'h4000);
    search_masked(16'h6B1D, 16'hFFFF);
    search_masked(pattern(0) ^ 16'h0008, ~16'h0008);

    // Same key, new mask: rows 3 and 10 match, then rows 2 and 10
    search_masked(16'h0000, 16'hF0F0);
    search_masked(16'h0000, 16'h0F0F);
    search_key(pattern(4));

    // A masked search held from a release. The mask latched before pd was all ones and a plain search
    // would miss everywhere, so a stale or missing mask shows as wrong flags.
    idle();
    enter_retention();
    hold_retention(2);
    release_with(1'b1, 1'b0, 1'b0, 4'd8, pattern(8) ^ 16'h0001, 16'h000F);
    search_key(pattern(8) ^ 16'h0001);

    // Readback, which leaves the flags alone
    idle();
    for (int w = 0; w < 16; w++) read_word(w);

    // Two rows with the same word
    write_word(4'd9, pattern(3));
    search_key(pattern(3));

    // Several enables at once: write wins over read, read over search
    operate(1'b1, 1'b1, 1'b1, 4'd7, 16'h0180, 16'h0000, 16'h4C2D, waited);
    read_word(4'd7);
    operate(1'b1, 1'b0, 1'b1, 4'd12, pattern(2), 16'h0000, 16'h0000, waited);

    // Retention with the clock running, and a search held from the release
    idle();
    enter_retention();
    hold_retention(4);
    release_with(1'b1, 1'b0, 1'b0, 4'd3, pattern(5) ^ 16'h0400, 16'h0000);
    read_word(4'd5);

    // Retention with the clock stopped, and a write held from the release
    idle();
    enter_retention();
    clock_enable = 1'b0;
    #(10 * Period);
    check_retention();
    clock_enable = 1'b1;
    hold_retention(1);
    release_with(1'b0, 1'b1, 1'b0, 4'd5, 16'h2DB4, 16'h0000);
    for (int w = 0; w < 16; w++) read_word(w);
    search_key(16'h2DB4);
    idle();

    // pd at any moment of a write, a read and an idle cycle
    for (int kind = 0; kind < 3; kind++)
      for (int m = 0; m < PdMoments; m++) power_down_at(kind, (3 * m + kind) % 15, pd_moment(m));

    if (tails == 0) fail("no pulse was high when pd rose, so the cut was never seen");
    if (closings == 0 || openings == 0) fail("no pulse between closed input latches, so no margin was measured");
    $display("least delay from the falling edge of clk to pre_b falling: %0.3f ns", least_precharge_delay);
    $display("longest pulse after pd rose: %0.3f ns", longest_tail);
    $display("least time from the input latches closing to a pulse rising: %0.3f ns (stretch), %0.3f ns (gclk)",
             least_close_to_pulse[0], least_close_to_pulse[1]);
    $display("least time from the pulses falling to an input latch opening: %0.3f ns (stretch), %0.3f ns (gclk)",
             least_pulse_to_open[0], least_pulse_to_open[1]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
