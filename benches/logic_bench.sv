`timescale 1ns / 1ps

// Self-checking bench of cam_ctrl with SDF timing, a behavioural array with cam_model flags, and a host.
module logic_bench;

  localparam real Period = 20.0;
  localparam real HostDelay = 1.0;
  localparam real PrechargeDelay = 0.5;
  localparam real ResetSettle = 5.0;
  localparam int Patience = 4;

  // host registers
  logic clk = 1'b0;
  logic pd = 1'b1;
  logic search_en = 1'b0, write_en = 1'b0, read_en = 1'b0;
  logic [3:0] addr = 4'h0;
  logic [15:0] key = 16'h0000, wdata = 16'h0000;
  bit clock_enable = 1'b1;

  // sequencer outputs
  wire gclk, iso, sleep, wake, pre_b, srch, wr, sae, ready;
  wire [15:0] ws;

  // array
  logic [15:0] key_held, data_held, bitline, rdata;
  logic [15:0][15:0] stored;
  wire [15:0] match;

  // checking
  int failures = 0;
  bit armed = 1'b0;
  logic [15:0][15:0] words;
  logic [15:0] expected_match = '0, expected_rdata = '0;
  realtime clock_fall = 0.0;
  realtime least_precharge_delay = Period;
  bit active_fall = 1'b0;
  bit leaking = 1'b0, double_select = 1'b0;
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

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0.3f ns: %s", $realtime, message);
  endtask

  // Search-line and write drivers
  // The array takes the key and data held at the rising edge of gclk. The drivers' latches open again at
  // its falling edge, within a gate delay of srch and wr falling, and that race is the transistor benches'.
  always @(posedge gclk) begin
    key_held <= key;
    data_held <= wdata;
  end

  // Cells and flags
  for (genvar w = 0; w < 16; w++) begin : g_word
    always @(wr, ws[w], data_held)
      if (wr === 1'b1 && ws[w] === 1'b1) stored[w] = data_held;
      else if ((wr & ws[w]) !== 1'b0) stored[w] = 'x;

    cam_model row (.pre_b, .srch, .iso, .key(key_held), .word(stored[w]), .match(match[w]));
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

  // Pulses while ready is low or pd high
  always @(armed, ready, pd, srch, wr, sae, ws) begin
    if (!armed) leaking = 1'b0;
    else if ((ready !== 1'b1 || pd !== 1'b0) && {srch, wr, sae, ws} !== '0) begin
      if (!leaking)
        fail($sformatf("operation pulse with ready %b, pd %b: srch %b, wr %b, sae %b, ws %h",
                       ready, pd, srch, wr, sae, ws));
      leaking = 1'b1;
    end else leaking = 1'b0;
  end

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
  always @(posedge clk)
    if (armed) begin
      for (int w = 0; w < 16; w++)
        if (match[w] !== expected_match[w])
          fail($sformatf("flag %0d is %b, expected %b", w, match[w], expected_match[w]));
      if (rdata !== expected_rdata) fail($sformatf("rdata is %h, expected %h", rdata, expected_rdata));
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
                         input logic [15:0] key_value, input logic [15:0] data_value, output int waited);
    bit taken;
    search_en = search;
    write_en = write;
    read_en = read;
    addr = address;
    key = key_value;
    wdata = data_value;
    waited = 0;
    do begin
      @(posedge clk);
      taken = ready === 1'b1;
      #HostDelay;
      waited++;
    end while (!taken && waited < Patience);
    if (!taken) fail($sformatf("operation not taken in %0d cycles", Patience));
    else if (write) words[address] = data_value;
    else if (read) expected_rdata = words[address];
    else if (search) for (int w = 0; w < 16; w++) expected_match[w] = words[w] == key_value;
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] value);
    int waited;
    operate(1'b0, 1'b1, 1'b0, address, ~value, value, waited);
  endtask

  task automatic read_word(input logic [3:0] address);
    int waited;
    operate(1'b0, 1'b0, 1'b1, address, ~key, ~wdata, waited);
  endtask

  task automatic search_key(input logic [15:0] value);
    int waited;
    operate(1'b1, 1'b0, 1'b0, ~addr, value, ~value, waited);
  endtask

  // No operation, with every other input moving
  task automatic idle();
    int waited;
    operate(1'b0, 1'b0, 1'b0, ~addr, ~key, ~wdata, waited);
  endtask

  task automatic check_retention();
    if ({iso, sleep, wake, ready, pre_b, gclk} !== 6'b110001)
      fail($sformatf("in retention iso %b, sleep %b, wake %b, ready %b, pre_b %b, gclk %b",
                     iso, sleep, wake, ready, pre_b, gclk));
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
      wdata = {wdata[14:0], ~wdata[15]};
      check_retention();
    end
  endtask

  // The first operation is held from the release and must be taken at the rising edge after the
  // falling edge that samples the release.
  task automatic release_with(input logic search, input logic write, input logic read,
                              input logic [3:0] address, input logic [15:0] value);
    int waited;
    pd = 1'b0;
    operate(search, write, read, address, value, value, waited);
    if (waited != 1) fail($sformatf("the operation held from the release waited %0d cycles for ready", waited));
  endtask

  initial begin
    int waited;

    // pd high from time zero, then a write held from the release
    repeat (3) @(posedge clk);
    #HostDelay;
    release_with(1'b0, 1'b1, 1'b0, 4'd0, pattern(0));

    for (int w = 1; w < 16; w++) write_word(w, pattern(w));

    // Exact and single-bit-miss searches back to back
    for (int w = 0; w < 16; w += 5) begin
      search_key(pattern(w));
      search_key(pattern(w) ^ (16'h0001 << ((5 * w + 3) % 16)));
    end

    // Readback, which leaves the flags alone
    idle();
    for (int w = 0; w < 16; w++) read_word(w);

    // Two rows with the same word
    write_word(4'd9, pattern(3));
    search_key(pattern(3));

    // Several enables at once: write wins over read, read over search
    operate(1'b1, 1'b1, 1'b1, 4'd7, 16'h0180, 16'h4C2D, waited);
    read_word(4'd7);
    operate(1'b1, 1'b0, 1'b1, 4'd12, pattern(2), 16'h0000, waited);

    // Retention with the clock running, and a search held from the release
    idle();
    enter_retention();
    hold_retention(4);
    release_with(1'b1, 1'b0, 1'b0, 4'd3, pattern(5) ^ 16'h0400);
    read_word(4'd5);

    // Retention with the clock stopped, and a write held from the release
    idle();
    enter_retention();
    clock_enable = 1'b0;
    #(10 * Period);
    check_retention();
    clock_enable = 1'b1;
    hold_retention(1);
    release_with(1'b0, 1'b1, 1'b0, 4'd5, 16'h2DB4);
    for (int w = 0; w < 16; w++) read_word(w);
    search_key(16'h2DB4);
    idle();

    $display("least delay from the falling edge of clk to pre_b falling: %0.3f ns", least_precharge_delay);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
