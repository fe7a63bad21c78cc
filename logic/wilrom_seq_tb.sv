`timescale 1ns / 1ps

module wilrom_seq_tb;

  localparam int PERIOD = 1000;
  localparam int SENSE_DELAY = 300;
  localparam int MAX_REPORTS = 40;

  logic        EN = 1'bx;
  logic        CLK = 1'b0;
  logic        TEST = 1'b0;
  logic [15:0] DOUT = 'x;
  logic [15:0] SEL;
  logic        MARGIN;
  logic        ANA_EN;
  logic        BOOST;
  logic [15:0] DATA;
  logic [3:0]  ADDR;
  logic        VALID;
  logic        DONE;
  logic [15:0] SIG;

  wilrom_seq dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // power-up: an asynchronous reset in RTL acts on an event of EN, and the sequencer's clock is gated in sleep,
  // so EN leaves the unknown state as it does at power-up
  initial #1 EN = 1'b0;

  // patterns and weak cells
  logic [0:15][15:0] checkerboard;
  logic [0:15][15:0] unique_words;
  logic [0:15][15:0] pattern;
  logic [0:15][15:0] weak_cells;

  int failures = 0;
  int checks = 0;
  int case_failures = 0;
  int case_checks = 0;
  string case_name = "setup";

  task automatic fail(string what, logic [15:0] got, logic [15:0] want);
    failures++;
    case_failures++;
    if (failures <= MAX_REPORTS)
      $display("mismatch: %s at %0t: %s is %h, expected %h", case_name, $realtime, what, got, want);
  endtask

  task automatic expect_equal(string what, logic [15:0] got, logic [15:0] want);
    checks++;
    case_checks++;
    if (got !== want || $isunknown(want))
      fail(what, got, want);
  endtask

  task automatic load_pattern(string path, output logic [0:15][15:0] words);
    int file;
    int count;
    string line;
    logic [15:0] word;
    count = 0;
    file = $fopen(path, "r");
    checks++;
    if (file == 0) begin
      failures++;
      $display("mismatch: cannot open %s", path);
      return;
    end
    while (!$feof(file) && count < 17) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n" || line[0] == "\r")
        continue;
      if ($sscanf(line, "%h", word) == 1) begin
        if (count < 16)
          words[count] = word;
        count++;
      end
    end
    $fclose(file);
    if (count != 16) begin
      failures++;
      $display("mismatch: %s holds %0d words, expected 16", path, count);
    end
  endtask

  // crc-16/ccitt-false, a byte at a time, high byte of a word first
  function automatic logic [15:0] crc_byte(logic [15:0] crc, logic [7:0] value);
    crc = crc ^ {value, 8'h00};
    repeat (8)
      crc = crc[15] ? ((crc << 1) ^ 16'h1021) : (crc << 1);
    return crc;
  endfunction

  function automatic logic [15:0] crc_words(logic [0:15][15:0] words, int count);
    logic [15:0] crc = 16'hFFFF;
    logic [15:0] word;
    for (int index = 0; index < count; index++) begin
      word = words[index];
      crc = crc_byte(crc, word[15:8]);
      crc = crc_byte(crc, word[7:0]);
    end
    return crc;
  endfunction

  function automatic logic [15:0] crc_string(string text);
    logic [15:0] crc = 16'hFFFF;
    for (int index = 0; index < text.len(); index++)
      crc = crc_byte(crc, text[index]);
    return crc;
  endfunction

  // analog path
  // the row held through one cycle is sensed at the next rising edge, and its word is on DOUT well before
  // the edge after that. the weak cells read 0 with MARGIN high, and DOUT is unknown with no single row
  // selected or the analog path off
  logic [15:0] held_row;
  logic        held_margin;
  logic        held_on;

  always @(negedge CLK) begin
    held_row    = SEL;
    held_margin = MARGIN;
    held_on     = ANA_EN;
  end

  function automatic logic [15:0] sensed_word(logic [15:0] row, logic margin, logic on);
    if (!on || $countones(row) != 1 || $isunknown(row))
      return 'x;
    for (int index = 0; index < 16; index++)
      if (row[index])
        return margin ? (pattern[index] & ~weak_cells[index]) : pattern[index];
    return 'x;
  endfunction

  always @(posedge CLK)
    DOUT <= #(SENSE_DELAY) sensed_word(held_row, held_margin, held_on);

  // reference model, edges counted from wake
  int  edges = 0;
  logic margin_expected = 1'b0;
  realtime wake_time = 0;

  always @(posedge CLK or negedge EN) begin
    if (!EN) begin
      edges = 0;
      margin_expected = 1'b0;
    end else begin
      if (edges < 1000)
        edges++;
      if (edges == 2)
        margin_expected = TEST;
    end
  end

  always @(posedge EN)
    wake_time = $realtime;

  function automatic logic [15:0] word_expected(int index);
    return margin_expected ? (pattern[index] & ~weak_cells[index]) : pattern[index];
  endfunction

  function automatic logic [15:0] sig_expected();
    logic [0:15][15:0] words;
    for (int index = 0; index < 16; index++)
      words[index] = word_expected(index);
    return crc_words(words, 16);
  endfunction

  task automatic check_outputs();
    logic [15:0] sel_want;
    logic [15:0] data_want;
    logic [3:0]  addr_want;
    logic        valid_want;
    logic        done_want;
    logic        margin_want;

    sel_want    = (EN && edges >= 4 && edges <= 19) ? 16'(1) << (edges - 4) : 16'h0000;
    valid_want  = EN && edges >= 6 && edges <= 21;
    done_want   = EN && edges >= 22;
    margin_want = margin_expected && sel_want != 0;
    if (!EN || edges < 6) begin
      data_want = 16'h0000;
      addr_want = 4'd0;
    end else if (edges <= 21) begin
      data_want = word_expected(edges - 6);
      addr_want = 4'(edges - 6);
    end else begin
      data_want = word_expected(15);
      addr_want = 4'd15;
    end

    expect_equal("SEL", SEL, sel_want);
    checks++;
    case_checks++;
    if ($isunknown(SEL) || $countones(SEL) > 1)
      fail("SEL one-hot", SEL, sel_want);
    expect_equal("MARGIN", MARGIN, margin_want);
    expect_equal("ANA_EN", ANA_EN, EN && !done_want);
    expect_equal("BOOST", BOOST, EN && edges < 4);
    expect_equal("DATA", DATA, data_want);
    expect_equal("ADDR", ADDR, addr_want);
    expect_equal("VALID", VALID, valid_want);
    expect_equal("DONE", DONE, done_want);

    // SIG is defined only in sleep and once the read is done
    if (!EN)
      expect_equal("SIG", SIG, 16'h0000);
    else if (done_want)
      expect_equal("SIG", SIG, sig_expected());
  endtask

  // checks every half cycle and just after every EN edge
  always @(negedge CLK)
    check_outputs();

  always @(posedge CLK) begin
    #1;
    check_outputs();
  end

  always @(EN) begin
    #1;
    check_outputs();
  end

  // latency of the first and last word
  logic valid_before = 1'b0;

  task automatic check_latency(string what, realtime latency, realtime limit);
    checks++;
    case_checks++;
    if (latency > limit) begin
      failures++;
      case_failures++;
      if (failures <= MAX_REPORTS)
        $display("mismatch: %s at %0t: %s rose %0.0f ns after EN, limit %0.0f ns", case_name, $realtime, what,
                 latency, limit);
    end
  endtask

  always @(posedge CLK) begin
    realtime edge_time;
    edge_time = $realtime;
    #1;
    if (EN && VALID === 1'b1 && valid_before !== 1'b1 && ADDR === 4'd0)
      check_latency("word 0", edge_time - wake_time, 6000.0);
    if (EN && VALID === 1'b1 && valid_before === 1'b1 && ADDR === 4'd15)
      check_latency("word 15", edge_time - wake_time, 21000.0);
    valid_before = VALID;
  end

  // cases
  task automatic start_case(string name, int pattern_index, logic test);
    case_name = name;
    case_failures = 0;
    case_checks = 0;
    for (int index = 0; index < 16; index++)
      pattern[index] = pattern_index == 0 ? checkerboard[index] : unique_words[index];
    TEST = test;
  endtask

  task automatic end_case();
    $display("case %s: %0d checks, %0d failed", case_name, case_checks, case_failures);
  endtask

  // EN rises phase ns after a rising CLK edge
  task automatic wake(int phase);
    @(posedge CLK);
    #(phase);
    EN = 1'b1;
  endtask

  task automatic sleep_after(int edges_high, int phase);
    repeat (edges_high) @(posedge CLK);
    #(phase);
    EN = 1'b0;
  endtask

  task automatic full_read(string name, int pattern_index, logic test, int phase);
    start_case(name, pattern_index, test);
    wake(phase);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    for (int index = 0; index < 16; index++)
      weak_cells[index] = 16'h0000;
    weak_cells[1][0]   = 1'b1;
    weak_cells[13][12] = 1'b1;

    load_pattern("tests/cases/checkerboard.hex", checkerboard);
    load_pattern("tests/cases/unique.hex", unique_words);

    // reference crc against the standard check values
    start_case("crc_reference", 0, 1'b0);
    expect_equal("crc of \"123456789\"", crc_string("123456789"), 16'h29B1);
    begin
      logic [0:15][15:0] ascii;
      ascii[0] = 16'h3132;
      ascii[1] = 16'h3334;
      ascii[2] = 16'h3536;
      ascii[3] = 16'h3738;
      expect_equal("crc of words \"12345678\"", crc_words(ascii, 4), 16'hA12B);
    end
    end_case();

    repeat (3) @(posedge CLK);

    full_read("checkerboard_normal", 0, 1'b0, 300);
    full_read("checkerboard_margin", 0, 1'b1, 300);
    full_read("unique_normal", 1, 1'b0, 300);
    full_read("unique_margin", 1, 1'b1, 300);

    // wake at several phases of CLK
    full_read("phase_1ns", 1, 1'b0, 1);
    full_read("phase_250ns", 0, 1'b1, 250);
    full_read("phase_499ns", 1, 1'b1, 499);
    full_read("phase_501ns", 0, 1'b0, 501);
    full_read("phase_750ns", 1, 1'b0, 750);
    full_read("phase_999ns", 1, 1'b1, 999);

    // TEST is taken at wake only
    start_case("test_dropped_after_wake", 1, 1'b1);
    wake(300);
    repeat (3) @(posedge CLK);
    #(200) TEST = 1'b0;
    sleep_after(23, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("test_raised_after_wake", 0, 1'b0);
    wake(300);
    repeat (3) @(posedge CLK);
    #(200) TEST = 1'b1;
    sleep_after(23, 400);
    repeat (3) @(posedge CLK);
    end_case();

    // EN dropped during a read, then a new read
    start_case("drop_mid_read", 1, 1'b0);
    wake(300);
    sleep_after(12, 350);
    repeat (3) @(posedge CLK);
    wake(700);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("drop_in_synchronizer", 0, 1'b1);
    wake(300);
    sleep_after(2, 100);
    repeat (2) @(posedge CLK);
    wake(600);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("drop_before_first_word", 1, 1'b1);
    wake(300);
    sleep_after(5, 800);
    repeat (2) @(posedge CLK);
    wake(100);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("drop_at_last_word", 0, 1'b0);
    wake(300);
    sleep_after(21, 600);
    repeat (2) @(posedge CLK);
    wake(300);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    // EN low for less than a cycle
    start_case("glitch_low_between_edges", 1, 1'b0);
    wake(300);
    sleep_after(10, 200);
    #(250) EN = 1'b1;
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("glitch_low_across_edge", 0, 1'b1);
    wake(300);
    sleep_after(9, 950);
    #(100) EN = 1'b1;
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("glitch_low_after_done", 1, 1'b1);
    wake(300);
    sleep_after(24, 100);
    #(500) EN = 1'b1;
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    // EN high for less than a cycle, then a full read
    start_case("pulse_between_edges", 1, 1'b0);
    wake(100);
    #(300) EN = 1'b0;
    repeat (2) @(posedge CLK);
    wake(300);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("pulse_across_edge", 0, 1'b0);
    wake(975);
    #(50) EN = 1'b0;
    repeat (2) @(posedge CLK);
    wake(300);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("pulse_850ns", 1, 1'b1);
    wake(600);
    #(850) EN = 1'b0;
    repeat (2) @(posedge CLK);
    wake(300);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("pulse_train", 0, 1'b1);
    wake(50);
    #(200) EN = 1'b0;
    #(300) EN = 1'b1;
    #(400) EN = 1'b0;
    #(150) EN = 1'b1;
    #(100) EN = 1'b0;
    repeat (2) @(posedge CLK);
    wake(850);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    // DONE held for 38 cycles
    start_case("done_held", 1, 1'b0);
    wake(300);
    sleep_after(60, 400);
    repeat (3) @(posedge CLK);
    end_case();

    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog by count of edges
  initial begin
    repeat (2000) @(posedge CLK);
    $display("mismatch: watchdog stopped the bench after 2000 edges");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
