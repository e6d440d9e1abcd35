`timescale 1ns/1fs

// Self-checking testbench of nesaf_adc, its reference Gray words written from the equations
module nesaf_adc_tb;
  localparam int PATHS = 63;
  localparam real PERIOD = 8.0;
  localparam real FIRST = 16.0;
  localparam real LATENCY = 12.0;
  // D is read 3 ns after the stated latency, 5 ns before its next update
  localparam real CHECK_AFTER = LATENCY + 3.0;
  // TH is read just before the falling edge that captures it
  localparam real RECORD_AFTER = PERIOD / 2 - 0.1;
  // forced words change where the comparators' TH would
  localparam real FORCE_AFTER = 1.0;
  // adc_bridge's default band turns a 100 ps fall into about 45 ps of x
  localparam real X_WIDTH = 0.045;
  localparam real RAMP_LOW = -0.52;
  localparam real RAMP_HIGH = 0.52;
  localparam real INPUT_STEP = 0.02;
  localparam real VCM = 1.2;

  localparam int RESET_CYCLES = 3;
  localparam int RAMP_CYCLES = 256;
  localparam int BUBBLE_CYCLES = 4 * 62;
  localparam int X_EDGE_CYCLES = 6;
  localparam int X_EDGE_AT = 2;
  localparam int DOUBLE_CYCLES = 60 + 59;
  localparam int TRAILING_CYCLES = 3;

  localparam int RAMP_START = RESET_CYCLES;
  localparam int BUBBLE_START = RAMP_START + RAMP_CYCLES;
  localparam int X_EDGE_START = BUBBLE_START + BUBBLE_CYCLES;
  localparam int DOUBLE_START = X_EDGE_START + X_EDGE_CYCLES;
  localparam int CYCLES = DOUBLE_START + DOUBLE_CYCLES + TRAILING_CYCLES;

  typedef enum int {NONE, RESET, RAMP, BUBBLE, X_EDGE, DOUBLE} kind_t;

  real VINP = VCM;
  real VINN = VCM;
  logic CLK = 0;
  logic rst_n = 1;
  logic [5:0] D;

  nesaf_adc dut (
    .VINP(VINP),
    .VINN(VINN),
    .CLK(CLK),
    .rst_n(rst_n),
    .D(D)
  );

  // reference from the equations

  function automatic logic [5:0] gray_of(input int code);
    return 6'(code ^ (code >> 1));
  endfunction

  function automatic int majority_count(input logic [63:1] word);
    logic [64:0] padded;
    int count;
    padded = {1'b0, word, 1'b1};
    count = 0;
    for (int k = 1; k <= PATHS; k++)
      if (padded[k - 1] + padded[k] + padded[k + 1] >= 2)
        count++;
    return count;
  endfunction

  function automatic logic [63:1] thermometer(input int code);
    logic [63:1] word;
    for (int k = 1; k <= PATHS; k++)
      word[k] = k <= code;
    return word;
  endfunction

  // stimulus per cycle

  kind_t kind[CYCLES];
  bit forced[CYCLES];
  logic [63:1] forced_word[CYCLES];
  logic [5:0] double_expected[CYCLES];
  logic [63:1] injected = '0;

  task automatic plan();
    int cycle;
    foreach (kind[n]) begin
      kind[n] = n < RESET_CYCLES ? RESET : NONE;
      forced[n] = 0;
      forced_word[n] = '0;
      double_expected[n] = '0;
    end

    for (int n = RAMP_START; n < BUBBLE_START; n++)
      kind[n] = RAMP;

    // a bubble two places from the edge, where all three majority terms matter, then far from it
    cycle = BUBBLE_START;
    for (int k = 1; k <= 62; k++) begin
      forced_word[cycle] = thermometer(k + 2 > PATHS ? PATHS : k + 2);
      forced_word[cycle][k] = 1'b0;
      cycle++;
    end
    for (int k = 2; k <= PATHS; k++) begin
      forced_word[cycle] = thermometer(k - 2);
      forced_word[cycle][k] = 1'b1;
      cycle++;
    end
    for (int k = 1; k <= 62; k++) begin
      forced_word[cycle] = thermometer(PATHS);
      forced_word[cycle][k] = 1'b0;
      cycle++;
    end
    for (int k = 2; k <= PATHS; k++) begin
      forced_word[cycle] = thermometer(0);
      forced_word[cycle][k] = 1'b1;
      cycle++;
    end
    if (cycle != X_EDGE_START)
      $fatal(1, "nesaf_adc_tb: %0d bubble cycles planned, %0d expected", cycle - BUBBLE_START, BUBBLE_CYCLES);
    for (int n = BUBBLE_START; n < X_EDGE_START; n++) begin
      kind[n] = BUBBLE;
      forced[n] = 1;
    end

    // codes far apart, so that a word registered one cycle early differs in several bits
    for (int n = 0; n < X_EDGE_CYCLES; n++) begin
      kind[X_EDGE_START + n] = X_EDGE;
      forced[X_EDGE_START + n] = 1;
      forced_word[X_EDGE_START + n] = thermometer(5 + 11 * n);
    end

    // two neighbouring bubbles, which three-input majority leaves in place
    cycle = DOUBLE_START;
    for (int k = 1; k <= 60; k++) begin
      forced_word[cycle] = thermometer(k + 3);
      forced_word[cycle][k] = 1'b0;
      forced_word[cycle][k + 1] = 1'b0;
      double_expected[cycle] = gray_of(k + 3);
      cycle++;
    end
    for (int k = 4; k <= 62; k++) begin
      forced_word[cycle] = thermometer(k - 3);
      forced_word[cycle][k] = 1'b1;
      forced_word[cycle][k + 1] = 1'b1;
      double_expected[cycle] = gray_of(k - 3);
      cycle++;
    end
    if (cycle != DOUBLE_START + DOUBLE_CYCLES)
      $fatal(1, "nesaf_adc_tb: %0d double-bubble cycles planned, %0d expected", cycle - DOUBLE_START,
             DOUBLE_CYCLES);
    for (int n = DOUBLE_START; n < DOUBLE_START + DOUBLE_CYCLES; n++) begin
      kind[n] = DOUBLE;
      forced[n] = 1;
    end
  endtask

  // results

  int words_checked = 0;
  int failures = 0;
  int x_edge_failures = 0;
  int reset_unknowns = 0;
  int x_edge_unknowns = 0;
  int reset_nonzero = 0;
  int ramp_words = 0;
  int bubble_words = 0;
  int x_edge_words = 0;
  int double_words = 0;
  int double_errors = 0;
  bit ramp_code_seen[64];
  logic [5:0] expected[CYCLES];
  bit recorded[CYCLES];

  function automatic string kind_name(input kind_t value);
    case (value)
      RAMP: return "ramp";
      BUBBLE: return "bubble";
      X_EDGE: return "x edge";
      default: return "other";
    endcase
  endfunction

  function automatic int unknown_bits(input logic [5:0] word);
    int count;
    count = 0;
    foreach (word[bit_index])
      if (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1)
        count++;
    return count;
  endfunction

  // The x edge's own unknowns are kept apart, because the kit's flip-flop primitives make Q
  // unknown on a clock through x wherever D differs from Q, whatever the design.
  task automatic count_unknowns(input string where, input bit x_edge);
    int unknown;
    unknown = unknown_bits(D);
    if (unknown != 0)
      $display("nesaf_adc_tb: %0d unknown bits of D = %b %s", unknown, D, where);
    if (x_edge)
      x_edge_unknowns += unknown;
    else
      reset_unknowns += unknown;
  endtask

  task automatic record(input int n);
    logic [63:1] word;
    int code;
    word = dut.th;
    recorded[n] = 1;
    if (forced[n] && word !== forced_word[n])
      $fatal(1, "nesaf_adc_tb: cycle %0d: TH = %b, but %b was forced", n, word, forced_word[n]);
    if ($isunknown(word)) begin
      $display("nesaf_adc_tb: cycle %0d: TH = %b holds x or z at capture", n, word);
      expected[n] = 'x;
      return;
    end
    code = majority_count(word);
    expected[n] = gray_of(code);
    if (kind[n] == RAMP)
      ramp_code_seen[code] = 1;
  endtask

  task automatic check(input int n);
    bit wrong;
    count_unknowns($sformatf("at cycle %0d's check", n), kind[n] == X_EDGE);
    if (kind[n] == NONE)
      return;
    if (kind[n] == RESET) begin
      if (D !== 6'b0)
        reset_nonzero++;
      return;
    end
    if (!recorded[n])
      $fatal(1, "nesaf_adc_tb: cycle %0d checked before its TH was recorded", n);

    if (kind[n] == DOUBLE) begin
      double_words++;
      if (D !== double_expected[n]) begin
        double_errors++;
        $display("nesaf_adc_tb: double bubble, cycle %0d: D = %b, the clean code gives %b", n, D, double_expected[n]);
      end
      return;
    end

    wrong = $isunknown(expected[n]) || D !== expected[n];
    words_checked++;
    case (kind[n])
      RAMP: ramp_words++;
      BUBBLE: bubble_words++;
      default: x_edge_words++;
    endcase
    if (wrong) begin
      if (kind[n] == X_EDGE)
        x_edge_failures++;
      else
        failures++;
      $display("nesaf_adc_tb: %s cycle %0d: D = %b, expected %b", kind_name(kind[n]), n, D, expected[n]);
    end
  endtask

  // input: a ramp over the ramp's cycles, then mid-scale

  function automatic real input_at(input real t);
    real start;
    real stop;
    start = FIRST + RAMP_START * PERIOD - PERIOD / 2;
    stop = FIRST + BUBBLE_START * PERIOD - PERIOD / 2;
    if (t <= start)
      return RAMP_LOW;
    if (t >= stop)
      return 0.0;
    return RAMP_LOW + (RAMP_HIGH - RAMP_LOW) * (t - start) / (stop - start);
  endfunction

  task automatic drive_input();
    real stop;
    real vd;
    stop = FIRST + CYCLES * PERIOD;
    for (int index = 0; index * INPUT_STEP <= stop; index++) begin
      #(index * INPUT_STEP - $realtime);
      vd = input_at(index * INPUT_STEP + INPUT_STEP / 2);
      VINP = VCM + vd / 2;
      VINN = VCM - vd / 2;
    end
  endtask

  // each cycle's force, record and check, at fixed times after its rising edge

  function automatic real edge_of(input int n);
    return FIRST + n * PERIOD;
  endfunction

  task automatic drive_force();
    for (int n = 0; n < CYCLES; n++) begin
      #(edge_of(n) + FORCE_AFTER - $realtime);
      if (forced[n]) begin
        injected = forced_word[n];
        force dut.th = injected;
      end else if (n > 0 && forced[n - 1]) begin
        release dut.th;
      end
    end
  endtask

  task automatic record_words();
    for (int n = 0; n < CYCLES; n++) begin
      #(edge_of(n) + RECORD_AFTER - $realtime);
      record(n);
    end
  endtask

  task automatic check_words();
    for (int n = 0; n < CYCLES; n++) begin
      #(edge_of(n) + CHECK_AFTER - $realtime);
      check(n);
    end
  endtask

  task automatic drive_clock();
    for (int n = 0; n < CYCLES; n++) begin
      #(edge_of(n) - $realtime);
      CLK = 1;
      #(PERIOD / 2);
      if (n == X_EDGE_START + X_EDGE_AT) begin
        CLK = 1'bx;
        #(X_WIDTH);
      end
      CLK = 0;
    end
  endtask

  task automatic write_results();
    string path;
    int file;
    int ramp_codes;
    if (!$value$plusargs("results=%s", path))
      $fatal(1, "nesaf_adc_tb: no results file given (+results=FILE)");
    ramp_codes = 0;
    foreach (ramp_code_seen[code])
      ramp_codes += ramp_code_seen[code];
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "nesaf_adc_tb: cannot write %s", path);
    $fdisplay(file, "words_checked %0d", words_checked);
    $fdisplay(file, "ramp_words %0d", ramp_words);
    $fdisplay(file, "ramp_codes %0d", ramp_codes);
    $fdisplay(file, "bubble_words %0d", bubble_words);
    $fdisplay(file, "x_edge_words %0d", x_edge_words);
    $fdisplay(file, "failures %0d", failures);
    $fdisplay(file, "x_edge_failures %0d", x_edge_failures);
    $fdisplay(file, "reset_unknowns %0d", reset_unknowns);
    $fdisplay(file, "x_edge_unknowns %0d", x_edge_unknowns);
    $fdisplay(file, "reset_nonzero %0d", reset_nonzero);
    $fdisplay(file, "double_bubble_words %0d", double_words);
    $fdisplay(file, "double_bubble_errors %0d", double_errors);
    $fdisplay(file, "end");
    $fclose(file);
  endtask

  initial begin
    plan();
    fork
      drive_input();
    join_none

    // reset asserted before the first CLK edge, released in the high phase of a cycle
    #2.0;
    rst_n = 0;
    #2.0;
    count_unknowns("2 ns after rst_n fell", 0);
    if (D !== 6'b0)
      reset_nonzero++;
    fork
      begin
        #(FIRST + RESET_CYCLES * PERIOD + 2.0 - $realtime);
        rst_n = 1;
      end
    join_none

    fork
      drive_clock();
      drive_force();
      record_words();
      check_words();
    join
    write_results();
    $finish;
  end
endmodule
