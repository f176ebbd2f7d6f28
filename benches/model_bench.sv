`timescale 1ns / 1ps

// model_bench: search delay and matchline margins of rtl/cam_model.sv for 0, 1, 2, 4 and 16 mismatching bits.
// The timing follows the row_search deck: iso until 10 ns, rising edges every 20 ns, pre_b restarting 0.5 ns after
// each falling edge, an exact search in the cycle at 20 ns and the mismatching keys in the cycle at 40 ns.

module model_bench;

  localparam logic [15:0] Word = 16'h5a3c;
  localparam int Rows = 5;
  localparam logic [Rows*16-1:0] Flips = {16'hffff, 16'h1089, 16'h1008, 16'h1000, 16'h0000};

  function automatic logic [15:0] flips(input int row);
    return Flips[row*16+:16];
  endfunction

  function automatic int count(input int row);
    return $countones(flips(row));
  endfunction

  reg pre_b = 0;
  reg srch = 0;
  reg iso = 1;
  reg [15:0] key[Rows];
  wire [Rows-1:0] match;

  realtime fall_time[Rows];
  realtime rise_time[Rows];
  real ml_at_strobe[Rows];
  realtime strobe_time;
  int errors = 0;

  genvar r;
  for (r = 0; r < Rows; r++) begin : g_row
    cam_model u_row (
        .pre_b(pre_b),
        .srch(srch),
        .iso(iso),
        .key(key[r]),
        .mask(16'h0000),
        .word(Word),
        .match(match[r])
    );

    always @(negedge match[r]) if ($realtime > 40) fall_time[r] = $realtime;
    always @(posedge match[r]) if ($realtime > 20 && $realtime < 40) rise_time[r] = $realtime;
    always @(posedge u_row.strobe) if ($realtime > 40) ml_at_strobe[r] = u_row.ml;
  end

  always @(posedge g_row[0].u_row.strobe) if ($realtime > 40) strobe_time = $realtime;

  // cycles
  initial begin
    for (int i = 0; i < Rows; i++) begin
      key[i] = Word;
      fall_time[i] = -1;
      rise_time[i] = -1;
      ml_at_strobe[i] = -1;
    end
    strobe_time = -1;
    #10 iso = 0;
    #10 pre_b = 1;
    srch = 1;
    #10 srch = 0;
    #0.5 pre_b = 0;
    #9.5 pre_b = 1;
    for (int i = 0; i < Rows; i++) key[i] = Word ^ flips(i);
    srch = 1;
    #10 srch = 0;
    #0.5 pre_b = 0;
    #9.5 report();
    $finish;
  end

  task automatic report;
    real sl_edge, vth;
    sl_edge = 40 + 1e9 * (g_row[0].u_row.sl_delay + g_row[0].u_row.sl_ramp / 2);
    vth = g_row[0].u_row.vth_row;
    for (int i = 0; i < Rows; i++) begin
      if (rise_time[i] < 0) begin
        $display("ERROR: row with %0d mismatching bits: no match after the exact search", count(i));
        errors++;
      end
      if (count(i) > 0 && fall_time[i] < 0) begin
        $display("ERROR: row with %0d mismatching bits: the flag did not fall", count(i));
        errors++;
      end
      if (count(i) == 0 && fall_time[i] >= 0) begin
        $display("ERROR: matching row: the flag fell");
        errors++;
      end
    end
    if (strobe_time < 0) begin
      $display("ERROR: no strobe in the mismatching search");
      errors++;
    end
    if (errors) $fatal(1, "ERROR: %0d failed checks", errors);

    for (int i = 1; i < Rows; i++) $display("model_delay_%0d_ns = %.6g", count(i), fall_time[i] - sl_edge);
    $display("model_exact_ns = %.6g", rise_time[0] - (sl_edge - 20));
    $display("model_strobe_ns = %.6g", strobe_time - sl_edge);
    $display("model_match_margin_mv = %.6g", 1e3 * (ml_at_strobe[0] - vth));
    $display("model_miss_margin_mv = %.6g", 1e3 * (vth - ml_at_strobe[1]));
  endtask

endmodule
