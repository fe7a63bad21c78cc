`timescale 1ns / 1ps

module wilrom_seq_reset;

  localparam int CYCLES = 40;

  logic        EN;
  logic        CLK;
  logic        TEST;
  logic        VOTE;
  logic [15:0] DOUT;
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

  logic [61:0] outputs;
  logic [61:0] unknown = '0;
  int seed = 7;

  assign outputs = {SEL, CEN, MARGIN, ANA_EN, BOOST, DATA, ADDR, COPY, VALID, DONE, SIG};

  task automatic check();
    for (int index = 0; index < $bits(outputs); index++)
      if ($isunknown(outputs[index]))
        unknown[index] = 1'b1;
  endtask

  // EN low from the start, other inputs unknown and then toggling
  initial begin
    EN = 1'b0;
    CLK = 1'bx;
    TEST = 1'bx;
    VOTE = 1'bx;
    DOUT = 'x;

    #1 check();
    #2000 check();

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      #250 TEST = $random(seed);
      VOTE = $random(seed);
      DOUT = $random(seed);
      #250 CLK = 1'b1;
      #1 check();
      #249 DOUT = cycle % 3 == 0 ? 'x : $random(seed);
      TEST = cycle % 4 == 0 ? 1'bx : TEST;
      VOTE = cycle % 3 == 1 ? 1'bx : VOTE;
      #250 CLK = cycle % 5 == 0 ? 1'bx : 1'b0;
      #1 check();
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
