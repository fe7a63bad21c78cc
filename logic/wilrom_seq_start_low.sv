`timescale 1ns / 1ps

// EN held low from time zero by the declared initial value of a variable, which in SystemVerilog makes no event,
// with CLK running from time zero. Every output must be known and 0 while EN is low, and the wake that follows
// must read the 16 words in order and give their signature
module wilrom_seq_start_low;

  localparam int PERIOD = 1000;
  localparam int SENSE_DELAY = 300;
  localparam realtime WAKE_TIME = 3010;
  localparam realtime READ_LIMIT = 30000;

  logic        EN = 1'b0;
  logic        CLK = 1'b0;
  logic        TEST = 1'b0;
  logic        VOTE = 1'b0;
  logic [15:0] DOUT = 16'h0000;
  logic [15:0] SEL;
  logic [2:0]  CEN;
  logic        MARGIN;
  logic        ANA_EN;
  logic        BOOST;
  logic [15:0] DATA;
  logic [3:0]  ADDR;
  logic [1:0]  COPY;
  logic        VALID;
  logic        DONE;
  logic [15:0] SIG;

  wilrom_seq dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // sixteen unequal words, so that a word read twice, skipped or taken from the wrong row is seen
  logic [15:0] words [0:15] = '{
    16'h1D2B, 16'hE4C7, 16'h5A0F, 16'h93B6, 16'h0E71, 16'hC8A2, 16'h7F3D, 16'h2654,
    16'hB19E, 16'h48E3, 16'hD70A, 16'h6C25, 16'hA3F8, 16'h3B4C, 16'hF561, 16'h8E97
  };

  // column: the row held through one cycle is sensed at the next rising edge and reaches DOUT SENSE_DELAY later.
  // With no single row selected, or the analog path off, DOUT keeps its last value, as the latched comparators do
  logic [15:0] held_row = 16'h0000;
  logic        held_on = 1'b0;

  always @(negedge CLK) begin
    held_row = SEL;
    held_on  = ANA_EN;
  end

  always @(posedge CLK)
    for (int row = 0; row < 16; row++)
      if (held_on === 1'b1 && held_row === 16'(1) << row)
        DOUT <= #(SENSE_DELAY) words[row];

  // crc-16/ccitt-false, a byte at a time, high byte of a word first
  function automatic logic [15:0] crc_byte(logic [15:0] crc, logic [7:0] value);
    crc = crc ^ {value, 8'h00};
    repeat (8)
      crc = crc[15] ? ((crc << 1) ^ 16'h1021) : (crc << 1);
    return crc;
  endfunction

  function automatic logic [15:0] signature();
    logic [15:0] crc = 16'hFFFF;
    for (int index = 0; index < 16; index++) begin
      crc = crc_byte(crc, words[index][15:8]);
      crc = crc_byte(crc, words[index][7:0]);
    end
    return crc;
  endfunction

  logic [61:0] outputs;
  logic [61:0] unknown = '0;
  int sleep_nonzero = 0;
  int read_errors = 0;
  int words_seen = 0;

  assign outputs = {SEL, CEN, MARGIN, ANA_EN, BOOST, DATA, ADDR, COPY, VALID, DONE, SIG};

  task automatic check_known();
    for (int index = 0; index < $bits(outputs); index++)
      if ($isunknown(outputs[index]))
        unknown[index] = 1'b1;
  endtask

  // every output is checked at 1 ns and a nanosecond after each clock edge until the end of the read
  task automatic check();
    check_known();
    if (!EN && outputs !== '0)
      sleep_nonzero++;
  endtask

  initial #1 check();

  always @(CLK)
    #1 check();

  // each valid word is taken before the rising edge that would move it
  always @(negedge CLK)
    if (EN && VALID === 1'b1) begin
      if (words_seen > 15 || ADDR !== 4'(words_seen) || DATA !== words[words_seen]) begin
        read_errors++;
        $display("start_low: word %0d at %0t: ADDR %h DATA %h", words_seen, $realtime, ADDR, DATA);
      end
      words_seen++;
    end

  initial begin
    #(WAKE_TIME) EN = 1'b1;
    fork
      wait (DONE === 1'b1);
      #(READ_LIMIT);
    join_any
    disable fork;
    #(PERIOD);
    if (DONE !== 1'b1) begin
      read_errors++;
      $display("start_low: DONE not high %0.0f ns after wake", READ_LIMIT);
    end
    if (words_seen != 16) begin
      read_errors++;
      $display("start_low: %0d words valid, expected 16", words_seen);
    end
    if (SIG !== signature()) begin
      read_errors++;
      $display("start_low: SIG %h, expected %h", SIG, signature());
    end
    if (sleep_nonzero != 0)
      $display("start_low: outputs not 0 at %0d checks while EN was low", sleep_nonzero);
    $display("start_low_unknown_outputs = %0d", $countones(unknown));
    $display("start_low_sleep_nonzero = %0d", sleep_nonzero);
    $display("start_low_read_errors = %0d", read_errors);
    $finish;
  end

endmodule
