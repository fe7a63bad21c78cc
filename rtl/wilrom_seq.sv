`timescale 1ns / 1ps

module wilrom_seq (
  input  logic        EN,
  input  logic        CLK,
  input  logic        TEST,
  input  logic [15:0] DOUT,
  output logic [15:0] SEL,
  output logic        MARGIN,
  output logic        ANA_EN,
  output logic        BOOST,
  output logic [15:0] DATA,
  output logic [3:0]  ADDR,
  output logic        VALID,
  output logic        DONE,
  output logic [15:0] SIG
);

  // step counts the clock edges since wake from 28, so that it runs 28 to 31 and then 0 on, and its low four bits
  // are the selected row while bit 4 is low. Only bit 0 moves on the first edge after EN rises, so that bit is the
  // first stage of the enable synchronizer and the read starts from step 0 or 1, never from a mixture
  localparam logic [4:0] WAKE = 5'd28;

  logic [4:0] step;
  logic       margin_read;
  logic       started;
  logic       clock_on;
  logic       gated_clk;
  logic       capture_on;
  logic       capture_clk;
  logic [15:0] remainder;
  logic       reading;
  logic       capture;
  logic       sleep;

  // crc-16, polynomial 0x1021, word taken msb first
  function automatic logic [15:0] crc_fold(input logic [15:0] crc, input logic [15:0] word);
    logic [15:0] next;
    next = crc;
    for (int bit_index = 15; bit_index >= 0; bit_index--)
      next = {next[14:0], 1'b0} ^ ((next[15] ^ word[bit_index]) ? 16'h1021 : 16'h0000);
    return next;
  endfunction

  // clock gate, open from wake until DONE
  // the latch is transparent while CLK is low, so an enable that moves while CLK is high waits for the
  // falling edge and the gated clock never carries a short pulse
  always_latch
    if (!CLK)
      clock_on <= EN & ~DONE;

  assign gated_clk = CLK & clock_on;

  // the 32 registers of DATA and the crc see only the 16 capture edges, through a second gate of the same
  // kind behind the first
  always_latch
    if (!gated_clk)
      capture_on <= capture;

  assign capture_clk = gated_clk & capture_on;

  // step decodes. SEL may glitch as several bits of step change, which the wordline drivers, latching SEL
  // several nanoseconds after the edge, never see. ANA_EN and BOOST reach the analog path unlatched, so they
  // come from flops of their own
  assign reading = !step[4];
  assign capture = step >= 5'd1 && step <= 5'd16;
  assign VALID   = step >= 5'd2 && step <= 5'd17;

  // the analog path wakes on the raw enable, before the synchronizer has caught up
  assign ANA_EN = EN & ~DONE;
  assign BOOST  = EN & ~started;

  // row select and margin row
  assign SEL    = reading ? 16'(1) << step[3:0] : 16'h0000;
  assign MARGIN = margin_read & reading;

  // word k leaves two steps after row k was selected
  always_comb
    if (DONE)
      ADDR = 4'd15;
    else if (VALID)
      ADDR = 4'(step - 5'd2);
    else
      ADDR = 4'd0;

  // the crc register holds the running crc inverted, so that its reset value is the preset 0xFFFF
  assign SIG = DONE ? ~remainder : 16'h0000;

  // the reset is taken from a net so that it has an edge at time zero even when EN starts low with none. The
  // gated clock has no edge while EN is low, so nothing else would ever reset the model
  assign sleep = ~EN;

  always_ff @(posedge gated_clk or posedge sleep) begin
    if (sleep) begin
      step        <= WAKE;
      margin_read <= 1'b0;
      started     <= 1'b0;
      DONE        <= 1'b0;
    end else begin
      step <= step + 5'd1;

      // the read starts as row 0 is selected, and ends as word 15 is captured
      if (step == 5'd31)
        started <= 1'b1;
      if (step == 5'd17)
        DONE <= 1'b1;

      // test mode is taken on the second edge, once the synchronizer has settled
      if (step == WAKE + 5'd1)
        margin_read <= TEST;
    end
  end

  // column outputs of a row are sampled two edges after its select
  always_ff @(posedge capture_clk or posedge sleep) begin
    if (sleep) begin
      DATA      <= '0;
      remainder <= '0;
    end else begin
      DATA      <= DOUT;
      remainder <= ~crc_fold(~remainder, DOUT);
    end
  end

endmodule
