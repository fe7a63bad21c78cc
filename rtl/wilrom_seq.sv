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

  logic        en_meta;
  logic        en_sync;
  logic        margin_read;
  logic        armed;
  logic        started;
  logic        capture;
  logic [15:0] sel_next;

  // crc-16, polynomial 0x1021, word taken msb first
  function automatic logic [15:0] crc_fold(input logic [15:0] crc, input logic [15:0] word);
    logic [15:0] next;
    next = crc;
    for (int bit_index = 15; bit_index >= 0; bit_index--)
      next = {next[14:0], 1'b0} ^ ((next[15] ^ word[bit_index]) ? 16'h1021 : 16'h0000);
    return next;
  endfunction

  // the analog path wakes on the raw enable, before the synchronizer has caught up
  assign ANA_EN = EN & ~DONE;
  assign BOOST  = EN & ~started;

  // one-hot row walk
  assign sel_next = {SEL[14:0], armed & ~started};

  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) begin
      en_meta     <= 1'b0;
      en_sync     <= 1'b0;
      margin_read <= 1'b0;
      armed       <= 1'b0;
      started     <= 1'b0;
      capture     <= 1'b0;
      SEL         <= '0;
      MARGIN      <= 1'b0;
      DATA        <= '0;
      ADDR        <= '0;
      VALID       <= 1'b0;
      DONE        <= 1'b0;
      SIG         <= '0;
    end else begin
      // enable synchronizer
      en_meta <= 1'b1;
      en_sync <= en_meta;

      // test mode is taken and the signature preset as the synchronized enable rises. SIG carries the
      // running crc during the read and holds the signature of the 16 words from DONE on
      if (en_meta && !en_sync) begin
        margin_read <= TEST;
        SIG         <= 16'hFFFF;
      end

      // row select and margin row
      armed   <= en_sync;
      started <= started | armed;
      SEL     <= sel_next;
      MARGIN  <= margin_read & (|sel_next);

      // column outputs of a row are sampled two edges after its select
      capture <= |SEL;
      VALID   <= capture;
      if (capture) begin
        DATA <= DOUT;
        SIG  <= crc_fold(SIG, DOUT);
        if (VALID)
          ADDR <= ADDR + 4'd1;
      end

      if (VALID && ADDR == 4'd15)
        DONE <= 1'b1;
    end
  end

endmodule
