`timescale 1ns / 1ps

module wilrom_seq (
  input  logic        EN,
  input  logic        CLK,
  input  logic        TEST,
  input  logic        VOTE,
  input  logic [15:0] DOUT,
  output logic [15:0] SEL,
  output logic [2:0]  CEN,
  output logic        MARGIN,
  output logic        ANA_EN,
  output logic        BOOST,
  output logic [15:0] DATA,
  output logic [3:0]  ADDR,
  output logic [1:0]  COPY,
  output logic        VALID,
  output logic        DONE,
  output logic [15:0] SIG
);

  // step counts the clock edges since wake from 60, so that it runs 60 to 63 and then 0 on. While a row is
  // selected its low four bits are the row and its top two bits the copy. Only bit 0 moves on the first edge
  // after EN rises, so that bit is the first stage of the enable synchronizer and the read starts from step 0
  // or 1, never from a mixture
  localparam logic [5:0] WAKE = 6'd60;

  logic [5:0] step;
  logic [3:0] word_index;
  logic [1:0] word_copy;
  logic [5:0] last_row;
  logic [1:0] copy;
  logic       margin_read;
  logic       vote_read;
  logic       voted;
  logic       sweep;
  logic       copies_on;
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

  // the 32 registers of DATA and the crc see only the capture edges, through a second gate of the same kind
  // behind the first
  always_latch
    if (!gated_clk)
      capture_on <= capture;

  assign capture_clk = gated_clk & capture_on;

  // read modes. With VOTE and TEST both high the margin read sweeps the three copies one after another
  assign voted = vote_read & ~margin_read;
  assign sweep = vote_read & margin_read;

  assign last_row = sweep ? 6'd47 : 6'd15;
  assign copy     = started ? (step[5] ? 2'd2 : step[5:4]) : 2'd0;
  assign {word_copy, word_index} = step - 6'd2;

  // step decodes. SEL may glitch as several bits of step change, which the wordline drivers, latching SEL
  // several nanoseconds after the edge, never see. ANA_EN and BOOST reach the analog path unlatched, so they
  // come from flops of their own
  assign reading = step <= last_row;
  assign capture = step >= 6'd1 && step <= last_row + 6'd1;
  assign VALID   = step >= 6'd2 && step <= last_row + 6'd2;

  // the analog path wakes on the raw enable, before the synchronizer has caught up
  assign ANA_EN = EN & ~DONE;
  assign BOOST  = EN & ~started;

  // row select and margin row
  assign SEL    = reading ? 16'(1) << step[3:0] : 16'h0000;
  assign MARGIN = margin_read & reading;

  // copy enables, from the edge that samples the mode until DONE, so that the local bitlines precharge through
  // their switches before row 0 is selected. CEN is decoded like SEL and can glitch for the skew of two flops
  // where the edge that selects row 0 moves step[1] and started, and where the sweep passes from copy 1 to
  // copy 2. Both glitches end long before the column starts its precharge, some 35 ns after the edge
  assign copies_on = (started | step[1]) & ~DONE;

  always_comb
    if (!copies_on)
      CEN = 3'b000;
    else if (voted)
      CEN = 3'b111;
    else if (sweep)
      CEN = 3'(1) << copy;
    else
      CEN = 3'b001;

  // word k leaves two steps after row k was selected. COPY names the copy of the word on DATA, 3 for a voted word
  always_comb
    if (DONE) begin
      ADDR = 4'd15;
      COPY = sweep ? 2'd2 : {voted, voted};
    end else if (VALID) begin
      ADDR = word_index;
      COPY = sweep ? word_copy : {voted, voted};
    end else begin
      ADDR = 4'd0;
      COPY = 2'd0;
    end

  // the crc register holds the running crc inverted, so that its reset value is the preset 0xFFFF
  assign SIG = DONE ? ~remainder : 16'h0000;

  // the flops reset on the rising edge of sleep, and the gated clock has no edge while EN is low, so nothing else
  // resets them. An always_comb runs once at time zero after every procedure has started (IEEE Standard for
  // SystemVerilog, 1800-2017, section 9.2.2.2), so sleep rises from unknown while the flops wait on it, also when
  // EN is low from time zero with no event
  always_comb
    sleep = ~EN;

  always_ff @(posedge gated_clk or posedge sleep) begin
    if (sleep) begin
      step        <= WAKE;
      margin_read <= 1'b0;
      vote_read   <= 1'b0;
      started     <= 1'b0;
      DONE        <= 1'b0;
    end else begin
      step <= step + 6'd1;

      // the read starts as row 0 is selected, and ends as its last word is captured
      if (step == 6'd63)
        started <= 1'b1;
      if (step == last_row + 6'd2)
        DONE <= 1'b1;

      // the mode is taken on the second edge, once the synchronizer has settled
      if (step == WAKE + 6'd1) begin
        margin_read <= TEST;
        vote_read   <= VOTE;
      end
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
