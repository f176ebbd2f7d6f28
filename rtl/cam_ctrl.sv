// cam_ctrl: clock gate, power-down sequencing and operation pulses of cam16x16.
//
// pd gates clk at the input, so nothing inside is clocked in retention, and a flop with pd as its
// asynchronous reset raises ready just after the falling edge where the release is sampled.
// Every input latch, the sequencer's and the column drivers' alike, closes at the rising edge and
// opens again only after the delayed falling edge. The search, write and word-select pulses are
// plain gates on the clock that rise one delay cell after the latches close and fall with the clock,
// and pd cuts them through an inverter of its own, so a pd edge can end a pulse but never start one.
// sae is cut out of the low phase after a read by a kit clock gate.
// The module is built from kit cells, so its retention leakage, its glitch-free pulses and its
// precharge delay do not depend on technology mapping.

module cam_ctrl (
    input  wire clk,
    input  wire pd,
    input  wire search_en,
    input  wire write_en,
    input  wire read_en,
    input  wire addr0,
    input  wire addr1,
    input  wire addr2,
    input  wire addr3,
    output wire gclk,
    output wire iso,
    output wire sleep,
    output wire wake,
    output wire pre_b,
    output wire srch,
    output wire wr,
    output wire sae,
    output wire ws0,
    output wire ws1,
    output wire ws2,
    output wire ws3,
    output wire ws4,
    output wire ws5,
    output wire ws6,
    output wire ws7,
    output wire ws8,
    output wire ws9,
    output wire ws10,
    output wire ws11,
    output wire ws12,
    output wire ws13,
    output wire ws14,
    output wire ws15,
    output wire ready
);

  wire clock, clock_n, clock_late, clock_later, clock_active, pd_n;
  wire stretch, stretch_n;
  wire ready_q, latch_reset_n;
  wire search_q, write_q, read_q;
  wire [3:0] addr, addr_q, addr_n;
  wire access_gate, search_gate, read_gate;
  wire search_n, write_n, sense_pulse, precharge_n;
  wire [3:0] low_n, high_n;
  wire [15:0] word_select;
  genvar i, j, k;

  // Clock gate
  // pd sits on the input next to the supply, so the clock toggles no internal node in retention.
  sg13g2_or2_1 u_clock (.X(clock), .A(pd), .B(clk));
  sg13g2_inv_1 u_clock_n (.Y(clock_n), .A(clock));

  // Delayed falling edge
  // The stretched clock opens the input latches and starts the precharge two delay cells after
  // the falling edge. The late opening also keeps the address and the enables steady until every
  // pulse gate below has closed, which is what makes plain gates glitch-free here.
  sg13g2_dlygate4sd3_1 u_delay0 (.X(clock_late), .A(clock));
  sg13g2_dlygate4sd3_1 u_delay1 (.X(clock_later), .A(clock_late));
  sg13g2_nor2_1 u_stretch_n (.Y(stretch_n), .A(clock_later), .B(clock));
  sg13g2_inv_1 u_stretch (.Y(stretch), .A(stretch_n));

  // Ready
  // The release is sampled on the delayed falling edge, so ready rises after the stretched clock
  // has fallen and pre_b leaves retention with no short high pulse.
  sg13g2_dfrbpq_1 u_ready (.Q(ready_q), .CLK(stretch_n), .D(wake), .RESET_B(wake));

  // Pulse gate
  // A pulse rises only once the clock has been high for a delay cell, so every input latch has closed
  // 0.3 ns or more before it, and falls with the clock. pd takes an inverter of its own: the wake net
  // drives the footer's gates and is about 0.45 ns slow in the slow library, and ready_q later still,
  // so a pd edge just after the falling edge, while clock_late is still high, would start a pulse.
  sg13g2_inv_1 u_pd_n (.Y(pd_n), .A(pd));
  sg13g2_and4_1 u_clock_active (.X(clock_active), .A(clock), .B(clock_late), .C(pd_n), .D(ready_q));

  // Input latches
  // Held in reset while ready is low, so an enable held over the release is taken at the first
  // rising edge with ready high, and every gate below is closed in retention. Their seven resets
  // get a buffer of their own, because the kit's cells allow a fanout of 8.
  assign addr = {addr3, addr2, addr1, addr0};
  sg13g2_buf_1 u_latch_reset (.X(latch_reset_n), .A(ready_q));
  sg13g2_dllrq_1 u_search_latch (.Q(search_q), .D(search_en), .GATE_N(stretch), .RESET_B(latch_reset_n));
  sg13g2_dllrq_1 u_write_latch (.Q(write_q), .D(write_en), .GATE_N(stretch), .RESET_B(latch_reset_n));
  sg13g2_dllrq_1 u_read_latch (.Q(read_q), .D(read_en), .GATE_N(stretch), .RESET_B(latch_reset_n));

  for (i = 0; i < 4; i++) begin : g_addr
    sg13g2_dllrq_1 u_latch (.Q(addr_q[i]), .D(addr[i]), .GATE_N(stretch), .RESET_B(latch_reset_n));
    sg13g2_inv_1 u_inv (.Y(addr_n[i]), .A(addr_q[i]));
  end

  // Operation priority
  sg13g2_or2_1 u_access_gate (.X(access_gate), .A(write_q), .B(read_q));
  sg13g2_nor2b_1 u_search_gate (.Y(search_gate), .A(access_gate), .B_N(search_q));
  sg13g2_nor2b_1 u_read_gate (.Y(read_gate), .A(write_q), .B_N(read_q));

  // Pulses
  // search and write are plain gates on the active clock, since their enables are steady from
  // before the rising edge until after the falling edge. We use no clock-gate cell there because
  // each one leaks about three times a NAND in retention. sae needs one: its gate latch samples
  // the read in the high phase and holds it through the low phase that the pulse fills.
  sg13g2_nand2_1 u_search_n (.Y(search_n), .A(clock_active), .B(search_gate));
  sg13g2_nand2_1 u_write_n (.Y(write_n), .A(clock_active), .B(write_q));
  sg13g2_lgcp_1 u_sense_cg (.GCLK(sense_pulse), .CLK(clock_n), .GATE(read_gate));

  // Word select
  // The active clock enters only the low predecode and the access enable only the high one.
  // Both high predecode inputs are steady in the high phase, so no word select can glitch.
  for (j = 0; j < 4; j++) begin : g_predecode
    sg13g2_nand3_1 u_low (
        .Y(low_n[j]),
        .A(clock_active),
        .B((j / 2) ? addr_q[1] : addr_n[1]),
        .C((j % 2) ? addr_q[0] : addr_n[0])
    );
    sg13g2_nand3_1 u_high (
        .Y(high_n[j]),
        .A(access_gate),
        .B((j / 2) ? addr_q[3] : addr_n[3]),
        .C((j % 2) ? addr_q[2] : addr_n[2])
    );
  end

  for (k = 0; k < 16; k++) begin : g_word
    sg13g2_nor2_1 u_select (.Y(word_select[k]), .A(low_n[k%4]), .B(high_n[k/4]));
  end

  assign {ws15, ws14, ws13, ws12, ws11, ws10, ws9, ws8} = word_select[15:8];
  assign {ws7, ws6, ws5, ws4, ws3, ws2, ws1, ws0} = word_select[7:0];

  // Precharge
  sg13g2_nand2_1 u_precharge_n (.Y(precharge_n), .A(ready_q), .B(stretch));

  // Output drivers
  // Sized for the macro's wire and gate loads. The output stages dominate the retention leakage,
  // so none is larger than its load needs.
  // gclk opens the column drivers' latches at the delayed falling edge, as stretch opens the
  // sequencer's, and rises two gates after the clock (the nor and this inverter), so the drivers'
  // latches close about when the sequencer's do and the inputs' hold time stays short.
  sg13g2_inv_4 u_gclk_drv (.Y(gclk), .A(stretch_n));
  sg13g2_inv_8 u_iso_drv (.Y(iso), .A(ready_q));
  sg13g2_buf_1 u_sleep_drv (.X(sleep), .A(pd));
  sg13g2_inv_1 u_wake_drv (.Y(wake), .A(pd));
  sg13g2_inv_4 u_pre_b_drv (.Y(pre_b), .A(precharge_n));
  sg13g2_inv_4 u_srch_drv (.Y(srch), .A(search_n));
  sg13g2_inv_2 u_wr_drv (.Y(wr), .A(write_n));
  sg13g2_buf_2 u_sae_drv (.X(sae), .A(sense_pulse));
  sg13g2_buf_1 u_ready_drv (.X(ready), .A(ready_q));

endmodule
