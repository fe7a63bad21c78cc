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
  output logic        DONE
);

  logic        en_meta;
  logic        en_sync;
  logic        margin_read;
  logic        armed;
  logic        started;
  logic        capture;
  logic [15:0] sel_next;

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
    end else begin
      // enable synchronizer
      en_meta <= 1'b1;
      en_sync <= en_meta;

      // test mode is taken as the synchronized enable rises
      if (en_meta && !en_sync)
        margin_read <= TEST;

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
        if (VALID)
          ADDR <= ADDR + 4'd1;
      end

      if (VALID && ADDR == 4'd15)
        DONE <= 1'b1;
    end
  end

endmodule
