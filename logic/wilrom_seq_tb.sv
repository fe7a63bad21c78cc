`timescale 1ns / 1ps

module wilrom_seq_tb;

  localparam int PERIOD = 1000;
  localparam int SENSE_DELAY = 300;
  localparam int MAX_REPORTS = 40;
  localparam int COPIES = 3;

  logic        EN = 1'bx;
  logic        CLK = 1'b0;
  logic        TEST = 1'b0;
  logic        VOTE = 1'b0;
  logic [15:0] DOUT = 'x;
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

  // power-up: an asynchronous reset in RTL acts on an event of EN, and the sequencer's clock is gated in sleep,
  // so EN leaves the unknown state as it does at power-up
  initial #1 EN = 1'b0;

  // patterns and weak cells, by copy and row
  logic [0:15][15:0] checkerboard;
  logic [0:15][15:0] unique_words;
  logic [15:0] copies [0:COPIES-1][0:15];
  logic [15:0] weak_cells [0:COPIES-1][0:15];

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
  logic [2:0]  held_copies;
  logic        held_margin;
  logic        held_on;

  always @(negedge CLK) begin
    held_row    = SEL;
    held_copies = CEN;
    held_margin = MARGIN;
    held_on     = ANA_EN;
  end

  function automatic logic [15:0] cell_word(int copy, int row, logic margin);
    return margin ? (copies[copy][row] & ~weak_cells[copy][row]) : copies[copy][row];
  endfunction

  // every enabled copy adds its cell and its reference to the column, so a bit reads as the majority of the
  // enabled copies and is unknown on a tie, which also covers no copy enabled
  function automatic logic [15:0] sensed_word(logic [15:0] row, logic [2:0] enables, logic margin, logic on);
    logic [15:0] word;
    logic [15:0] cells [0:COPIES-1];
    int row_index;
    int ones;
    if (!on || $countones(row) != 1 || $isunknown({row, enables, margin}))
      return 'x;
    for (int index = 0; index < 16; index++)
      if (row[index])
        row_index = index;
    for (int copy = 0; copy < COPIES; copy++)
      cells[copy] = cell_word(copy, row_index, margin);
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      ones = 0;
      for (int copy = 0; copy < COPIES; copy++)
        if (enables[copy] && cells[copy][bit_index])
          ones++;
      if (2 * ones > $countones(enables))
        word[bit_index] = 1'b1;
      else if (2 * ones < $countones(enables))
        word[bit_index] = 1'b0;
      else
        word[bit_index] = 1'bx;
    end
    return word;
  endfunction

  always @(posedge CLK)
    DOUT <= #(SENSE_DELAY) sensed_word(held_row, held_copies, held_margin, held_on);

  // reference model, edges counted from wake
  int  edges = 0;
  logic margin_expected = 1'b0;
  logic vote_expected = 1'b0;
  realtime wake_time = 0;

  always @(posedge CLK or negedge EN) begin
    if (!EN) begin
      edges = 0;
      margin_expected = 1'b0;
      vote_expected = 1'b0;
    end else begin
      if (edges < 1000)
        edges++;
      if (edges == 2) begin
        margin_expected = TEST;
        vote_expected = VOTE;
      end
    end
  end

  always @(posedge EN)
    wake_time = $realtime;

  // a margin read with VOTE high reads copy 0, 1 and 2 in turn, 48 words
  function automatic logic sweep_expected();
    return margin_expected && vote_expected;
  endfunction

  function automatic int word_count();
    return sweep_expected() ? 16 * COPIES : 16;
  endfunction

  function automatic logic [15:0] majority(logic [15:0] first, logic [15:0] second, logic [15:0] third);
    return (first & second) | (first & third) | (second & third);
  endfunction

  function automatic logic [15:0] word_expected(int index);
    if (sweep_expected())
      return cell_word(index / 16, index % 16, 1'b1);
    else if (vote_expected)
      return majority(copies[0][index], copies[1][index], copies[2][index]);
    else
      return cell_word(0, index, margin_expected);
  endfunction

  function automatic logic [1:0] copy_expected(int index);
    if (sweep_expected())
      return 2'(index / 16);
    else
      return vote_expected ? 2'd3 : 2'd0;
  endfunction

  function automatic logic [15:0] sig_expected();
    logic [15:0] crc = 16'hFFFF;
    logic [15:0] word;
    for (int index = 0; index < word_count(); index++) begin
      word = word_expected(index);
      crc = crc_byte(crc, word[15:8]);
      crc = crc_byte(crc, word[7:0]);
    end
    return crc;
  endfunction

  task automatic check_outputs();
    logic [15:0] sel_want;
    logic [2:0]  cen_want;
    logic [15:0] data_want;
    logic [3:0]  addr_want;
    logic [1:0]  copy_want;
    logic        valid_want;
    logic        done_want;
    logic        margin_want;
    int          last;

    // rows at edges 4 to 3 + words, words captured two edges later
    last        = word_count() - 1;
    sel_want    = (EN && edges >= 4 && edges <= 4 + last) ? 16'(1) << ((edges - 4) % 16) : 16'h0000;
    valid_want  = EN && edges >= 6 && edges <= 6 + last;
    done_want   = EN && edges >= 7 + last;
    margin_want = margin_expected && sel_want != 0;
    if (!EN || edges < 6) begin
      data_want = 16'h0000;
      addr_want = 4'd0;
      copy_want = 2'd0;
    end else if (edges <= 6 + last) begin
      data_want = word_expected(edges - 6);
      addr_want = 4'((edges - 6) % 16);
      copy_want = copy_expected(edges - 6);
    end else begin
      data_want = word_expected(last);
      addr_want = 4'd15;
      copy_want = copy_expected(last);
    end

    // copies enabled from the edge that takes the mode until DONE
    if (!EN || edges < 2 || done_want)
      cen_want = 3'b000;
    else if (sweep_expected())
      cen_want = edges < 4 ? 3'b001 : 3'b001 << ((edges - 4) / 16 < 2 ? (edges - 4) / 16 : 2);
    else if (vote_expected)
      cen_want = 3'b111;
    else
      cen_want = 3'b001;

    expect_equal("SEL", SEL, sel_want);
    checks++;
    case_checks++;
    if ($isunknown(SEL) || $countones(SEL) > 1)
      fail("SEL one-hot", SEL, sel_want);
    expect_equal("CEN", 16'(CEN), 16'(cen_want));
    expect_equal("MARGIN", MARGIN, margin_want);
    expect_equal("ANA_EN", ANA_EN, EN && !done_want);
    expect_equal("BOOST", BOOST, EN && edges < 4);
    expect_equal("DATA", DATA, data_want);
    expect_equal("ADDR", ADDR, addr_want);
    expect_equal("COPY", 16'(COPY), 16'(copy_want));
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
      check_latency("word 15", edge_time - wake_time, sweep_expected() ? 21000.0 + 16000.0 * COPY : 21000.0);
    valid_before = VALID;
  end

  // cases
  // patterns 0 and 1 hold the checkerboard and the unique words in all three copies. Pattern 2 holds the unique
  // words with a different bit of each word flipped in each copy, so that every copy differs from the majority
  function automatic logic [15:0] flipped_bit(int copy, int index);
    case (copy)
      0: return 16'(1) << index;
      1: return 16'(1) << ((index + 5) % 16);
      default: return 16'(1) << ((index + 11) % 16);
    endcase
  endfunction

  task automatic start_case(string name, int pattern_index, logic test, logic vote);
    case_name = name;
    case_failures = 0;
    case_checks = 0;
    for (int copy = 0; copy < COPIES; copy++)
      for (int index = 0; index < 16; index++) begin
        copies[copy][index] = pattern_index == 0 ? checkerboard[index] : unique_words[index];
        if (pattern_index == 2)
          copies[copy][index] ^= flipped_bit(copy, index);
      end
    TEST = test;
    VOTE = vote;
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

  // EN stays high four edges past DONE
  task automatic full_read(string name, int pattern_index, logic test, logic vote, int phase);
    start_case(name, pattern_index, test, vote);
    wake(phase);
    sleep_after(test && vote ? 58 : 26, 400);
    repeat (3) @(posedge CLK);
    end_case();
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    for (int copy = 0; copy < COPIES; copy++)
      for (int index = 0; index < 16; index++)
        weak_cells[copy][index] = 16'h0000;
    weak_cells[0][1][0]   = 1'b1;
    weak_cells[0][13][12] = 1'b1;
    weak_cells[1][4][7]   = 1'b1;
    weak_cells[2][2][15]  = 1'b1;
    weak_cells[2][9][3]   = 1'b1;

    load_pattern("tests/cases/checkerboard.hex", checkerboard);
    load_pattern("tests/cases/unique.hex", unique_words);

    // reference crc against the standard check values
    start_case("crc_reference", 0, 1'b0, 1'b0);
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

    full_read("checkerboard_normal", 0, 1'b0, 1'b0, 300);
    full_read("checkerboard_margin", 0, 1'b1, 1'b0, 300);
    full_read("unique_normal", 1, 1'b0, 1'b0, 300);
    full_read("unique_margin", 1, 1'b1, 1'b0, 300);

    // wake at several phases of CLK
    full_read("phase_1ns", 1, 1'b0, 1'b0, 1);
    full_read("phase_250ns", 0, 1'b1, 1'b0, 250);
    full_read("phase_499ns", 1, 1'b1, 1'b0, 499);
    full_read("phase_501ns", 0, 1'b0, 1'b0, 501);
    full_read("phase_750ns", 1, 1'b0, 1'b0, 750);
    full_read("phase_999ns", 1, 1'b1, 1'b0, 999);

    // TEST is taken at wake only
    start_case("test_dropped_after_wake", 1, 1'b1, 1'b0);
    wake(300);
    repeat (3) @(posedge CLK);
    #(200) TEST = 1'b0;
    sleep_after(23, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("test_raised_after_wake", 0, 1'b0, 1'b0);
    wake(300);
    repeat (3) @(posedge CLK);
    #(200) TEST = 1'b1;
    sleep_after(23, 400);
    repeat (3) @(posedge CLK);
    end_case();

    // EN dropped during a read, then a new read
    start_case("drop_mid_read", 1, 1'b0, 1'b0);
    wake(300);
    sleep_after(12, 350);
    repeat (3) @(posedge CLK);
    wake(700);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("drop_in_synchronizer", 0, 1'b1, 1'b0);
    wake(300);
    sleep_after(2, 100);
    repeat (2) @(posedge CLK);
    wake(600);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("drop_before_first_word", 1, 1'b1, 1'b0);
    wake(300);
    sleep_after(5, 800);
    repeat (2) @(posedge CLK);
    wake(100);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("drop_at_last_word", 0, 1'b0, 1'b0);
    wake(300);
    sleep_after(21, 600);
    repeat (2) @(posedge CLK);
    wake(300);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    // EN low for less than a cycle
    start_case("glitch_low_between_edges", 1, 1'b0, 1'b0);
    wake(300);
    sleep_after(10, 200);
    #(250) EN = 1'b1;
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("glitch_low_across_edge", 0, 1'b1, 1'b0);
    wake(300);
    sleep_after(9, 950);
    #(100) EN = 1'b1;
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("glitch_low_after_done", 1, 1'b1, 1'b0);
    wake(300);
    sleep_after(24, 100);
    #(500) EN = 1'b1;
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    // EN high for less than a cycle, then a full read
    start_case("pulse_between_edges", 1, 1'b0, 1'b0);
    wake(100);
    #(300) EN = 1'b0;
    repeat (2) @(posedge CLK);
    wake(300);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("pulse_across_edge", 0, 1'b0, 1'b0);
    wake(975);
    #(50) EN = 1'b0;
    repeat (2) @(posedge CLK);
    wake(300);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("pulse_850ns", 1, 1'b1, 1'b0);
    wake(600);
    #(850) EN = 1'b0;
    repeat (2) @(posedge CLK);
    wake(300);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("pulse_train", 0, 1'b1, 1'b0);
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
    start_case("done_held", 1, 1'b0, 1'b0);
    wake(300);
    sleep_after(60, 400);
    repeat (3) @(posedge CLK);
    end_case();

    // copies that disagree
    full_read("disagree_single", 2, 1'b0, 1'b0, 300);
    full_read("disagree_margin", 2, 1'b1, 1'b0, 300);
    full_read("disagree_voted", 2, 1'b0, 1'b1, 300);
    full_read("disagree_sweep", 2, 1'b1, 1'b1, 300);

    // voted read and margin sweep
    full_read("checkerboard_voted", 0, 1'b0, 1'b1, 300);
    full_read("checkerboard_sweep", 0, 1'b1, 1'b1, 300);
    full_read("unique_sweep", 1, 1'b1, 1'b1, 300);
    full_read("voted_phase_1ns", 2, 1'b0, 1'b1, 1);
    full_read("voted_phase_999ns", 2, 1'b0, 1'b1, 999);
    full_read("sweep_phase_499ns", 2, 1'b1, 1'b1, 499);
    full_read("sweep_phase_501ns", 2, 1'b1, 1'b1, 501);

    // VOTE and TEST are taken on the second edge and held
    start_case("vote_raised_before_sample", 2, 1'b0, 1'b0);
    wake(300);
    @(posedge CLK);
    #(200) VOTE = 1'b1;
    sleep_after(25, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("vote_dropped_after_sample", 2, 1'b0, 1'b1);
    wake(300);
    repeat (2) @(posedge CLK);
    #(1) VOTE = 1'b0;
    sleep_after(24, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("vote_raised_after_wake", 2, 1'b0, 1'b0);
    wake(300);
    repeat (3) @(posedge CLK);
    #(200) VOTE = 1'b1;
    sleep_after(23, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("vote_raised_in_margin_read", 2, 1'b1, 1'b0);
    wake(300);
    repeat (2) @(posedge CLK);
    #(500) VOTE = 1'b1;
    sleep_after(24, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("sweep_vote_dropped", 2, 1'b1, 1'b1);
    wake(300);
    repeat (3) @(posedge CLK);
    #(200) VOTE = 1'b0;
    sleep_after(55, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("sweep_test_dropped", 2, 1'b1, 1'b1);
    wake(300);
    repeat (20) @(posedge CLK);
    #(200) TEST = 1'b0;
    sleep_after(38, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("sweep_inputs_toggled", 1, 1'b1, 1'b1);
    wake(300);
    repeat (2) @(posedge CLK);
    repeat (56) begin
      @(posedge CLK);
      #(100) VOTE = ~VOTE;
      #(300) TEST = ~TEST;
    end
    #(200) EN = 1'b0;
    repeat (3) @(posedge CLK);
    end_case();

    // EN dropped during the voted read and the sweep, then a read in another mode
    start_case("voted_drop_mid_read", 2, 1'b0, 1'b1);
    wake(300);
    sleep_after(12, 350);
    VOTE = 1'b0;
    repeat (3) @(posedge CLK);
    wake(700);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("sweep_drop_in_copy_1", 2, 1'b1, 1'b1);
    wake(300);
    sleep_after(30, 600);
    VOTE = 1'b0;
    TEST = 1'b0;
    repeat (2) @(posedge CLK);
    wake(300);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("sweep_drop_at_copy_change", 2, 1'b1, 1'b1);
    wake(300);
    sleep_after(20, 5);
    TEST = 1'b0;
    repeat (2) @(posedge CLK);
    wake(300);
    sleep_after(26, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("sweep_drop_at_last_word", 2, 1'b1, 1'b1);
    wake(300);
    sleep_after(53, 600);
    repeat (2) @(posedge CLK);
    wake(300);
    sleep_after(58, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("sweep_glitch_low_across_edge", 2, 1'b1, 1'b1);
    wake(300);
    sleep_after(40, 950);
    #(100) EN = 1'b1;
    sleep_after(58, 400);
    repeat (3) @(posedge CLK);
    end_case();

    start_case("sweep_done_held", 1, 1'b1, 1'b1);
    wake(300);
    sleep_after(90, 400);
    repeat (3) @(posedge CLK);
    end_case();

    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog by count of edges
  initial begin
    repeat (4000) @(posedge CLK);
    $display("mismatch: watchdog stopped the bench after 4000 edges");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
