`timescale 1ns / 1ps

// Reset test of cam_ctrl, with pd high from time zero in six cases of clock and inputs.
module logic_reset;

  localparam int Cases = 6;
  localparam int Outputs = 24;
  localparam real Settle = 100.0;
  localparam int Samples = 200;
  localparam real SampleStep = 0.5;

  logic clk_running = 1'b0;
  always #10 clk_running = ~clk_running;

  logic [Cases*Outputs-1:0] unknown = '0;
  string sdf_path;

  initial
    if (!$value$plusargs("sdf=%s", sdf_path)) begin
      $display("ERROR: logic_reset: no +sdf=PATH given");
      $finish;
    end

  function automatic string case_name(input int index);
    string clock;
    case (index / 2)
      0: clock = "clock running";
      1: clock = "clock stopped low";
      default: clock = "clock stopped high";
    endcase
    return $sformatf("%s, inputs at %0d", clock, index % 2);
  endfunction

  function automatic string output_name(input int index);
    case (index)
      0: return "gclk";
      1: return "iso";
      2: return "sleep";
      3: return "wake";
      4: return "pre_b";
      5: return "srch";
      6: return "wr";
      7: return "sae";
      23: return "ready";
      default: return $sformatf("ws%0d", index - 8);
    endcase
  endfunction

  for (genvar c = 0; c < Cases; c++) begin : g_case
    wire clk = c / 2 == 0 ? clk_running : c / 2 == 2;
    wire level = c % 2;
    wire [Outputs-1:0] outputs;

    cam_ctrl dut (
        .clk, .pd(1'b1), .search_en(level), .write_en(level), .read_en(level),
        .addr0(level), .addr1(level), .addr2(level), .addr3(level),
        .gclk(outputs[0]), .iso(outputs[1]), .sleep(outputs[2]), .wake(outputs[3]), .pre_b(outputs[4]),
        .srch(outputs[5]), .wr(outputs[6]), .sae(outputs[7]),
        .ws0(outputs[8]), .ws1(outputs[9]), .ws2(outputs[10]), .ws3(outputs[11]), .ws4(outputs[12]),
        .ws5(outputs[13]), .ws6(outputs[14]), .ws7(outputs[15]), .ws8(outputs[16]), .ws9(outputs[17]),
        .ws10(outputs[18]), .ws11(outputs[19]), .ws12(outputs[20]), .ws13(outputs[21]), .ws14(outputs[22]),
        .ws15(outputs[23]), .ready(outputs[Outputs-1])
    );

    initial begin
      #0 $sdf_annotate(sdf_path, dut);
      #Settle;
      repeat (Samples) begin
        for (int o = 0; o < Outputs; o++)
          if ($isunknown(outputs[o])) unknown[c*Outputs+o] = 1'b1;
        #SampleStep;
      end
    end
  end

  initial begin
    int count;
    count = 0;
    #(Settle + Samples * SampleStep + 1.0);
    for (int c = 0; c < Cases; c++)
      for (int o = 0; o < Outputs; o++)
        if (unknown[c*Outputs+o]) begin
          count++;
          $display("unknown output: %s, %s", output_name(o), case_name(c));
        end
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
