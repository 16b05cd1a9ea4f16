`timescale 1ns / 1ps

module outskew_encoder_tb;

  localparam real PERIOD_NS = 10.0;
  localparam real DECISION_EARLIEST_NS = 0.5;  // after clk falls
  localparam real DECISION_LATEST_NS = 4.4;
  localparam int RANDOM_PATTERNS = 20000;
  localparam int MAX_PATTERNS = 32768;
  localparam int LATENCY = 2;                  // clk rises from therm to code

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic [14:0] therm = '0;
  logic [3:0]  code;

  outskew_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

  always #(PERIOD_NS / 2) clk = ~clk;

  // PATTERN LIST
  // Each pattern has an expected code from construction where one is known (-1 otherwise).
  logic [14:0] patterns [MAX_PATTERNS];
  int          constructed [MAX_PATTERNS];
  int          pattern_count = 0;

  function automatic logic [14:0] thermometer(int ones);
    logic [14:0] value = '0;
    for (int bit_index = 0; bit_index < ones; bit_index++) value[bit_index] = 1'b1;
    return value;
  endfunction

  function automatic void add(logic [14:0] value, int expected);
    patterns[pattern_count] = value;
    constructed[pattern_count] = expected;
    pattern_count++;
  endfunction

  // REFERENCE
  // Comparator k (1 to 15) keeps a one when at least two of dk-1, dk, dk+1 are high, with
  // d0 high and d16 low. The code is the number of ones kept.
  function automatic int reference(logic [14:0] value);
    int kept = 0;
    for (int k = 1; k <= 15; k++) begin
      int below = (k == 1) ? 1 : int'(value[k - 2]);
      int above = (k == 15) ? 0 : int'(value[k]);
      if (below + int'(value[k - 1]) + above >= 2) kept++;
    end
    return kept;
  endfunction

  function automatic int count_ones(logic [14:0] value);
    int ones = 0;
    for (int bit_index = 0; bit_index < 15; bit_index++) ones += int'(value[bit_index]);
    return ones;
  endfunction

  // STIMULUS
  int failures = 0;
  int checked = 0;
  int seed = 17;

  initial begin
    // every thermometer code
    for (int ones = 0; ones <= 15; ones++) add(thermometer(ones), ones);

    // every single bubble: a bubble two or more places from the boundary is removed, and
    // one beside it (1 0 1 0) gives the raw count of ones
    for (int ones = 0; ones <= 15; ones++) begin
      for (int k = 1; k <= 15; k++) begin
        logic [14:0] value;
        value = thermometer(ones);
        if (k == ones || k == ones + 1) continue;  // the flip is another thermometer code
        value[k - 1] = ~value[k - 1];
        if (k <= ones - 2 || k >= ones + 3) add(value, ones);
        else add(value, count_ones(value));
      end
    end

    // random words, and thermometer codes with up to three random flips
    for (int n = 0; n < RANDOM_PATTERNS; n++) begin
      logic [14:0] value;
      if (n % 2 == 0) begin
        value = 15'($urandom(seed));
      end else begin
        value = thermometer($urandom(seed) % 16);
        for (int flip = 0; flip <= $urandom(seed) % 3; flip++)
          value[$urandom(seed) % 15] ^= 1'b1;
      end
      add(value, -1);
    end

    // reset, then one pattern a conversion, each changing between the earliest and the
    // latest decision after clk falls
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    for (int cycle = 0; cycle < pattern_count + LATENCY; cycle++) begin
      @(negedge clk);
      if (cycle >= LATENCY) check(cycle - LATENCY);
      if (cycle < pattern_count) begin
        #(DECISION_EARLIEST_NS + (DECISION_LATEST_NS - DECISION_EARLIEST_NS)
          * ($urandom(seed) % 1001) / 1000.0);
        therm = patterns[cycle];
      end
    end

    if (checked != pattern_count) failures += pattern_count - checked;
    $display("patterns = %0d", checked);
    $display("failures = %0d", failures);
    $finish(0);
  end

  task automatic check(int index);
    int expected = reference(patterns[index]);
    checked++;
    if (code !== 4'(expected) || (constructed[index] >= 0 && code !== 4'(constructed[index]))) begin
      failures++;
      if (failures <= 20)
        $display("mismatch: therm %b code %b reference %0d constructed %0d",
                 patterns[index], code, expected, constructed[index]);
    end
  endtask

endmodule
