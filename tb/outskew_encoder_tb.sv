`timescale 1ns / 1ps

module outskew_encoder_tb;

  // Comparators 10 and 11 keep trim code 0 with offsets of +9 and -8 mV, so their trip points cross
  // by 1 mV and the model's own therm carries a bubble there.
  parameter MODEL_PARAMETERS = "tests/cases/logic_model_parameters.txt";

  localparam real PERIOD_NS = 10.0;
  localparam real VDD = 1.8;
  localparam real SEARCH_LOW = 0.6;            // every transition must lie between these
  localparam real SEARCH_HIGH = 1.2;
  localparam int  BISECTIONS = 22;
  localparam int  SETTLE = 12;                 // samples that the held input is taken to remember
  localparam real GUARD = 0.0005;              // V for older samples and the bisection's resolution
  localparam real RAMP_LOW = 0.70;
  localparam real RAMP_HIGH = 1.10;
  localparam real RAMP_STEP = 0.00025;
  localparam int  RANDOM_LEVELS = 3000;
  localparam int  LONGEST_HOLD = 20;
  localparam real DECISION_EARLIEST_NS = 0.5;  // after clk falls
  localparam real DECISION_LATEST_NS = 4.4;
  localparam int  RANDOM_PATTERNS = 20000;
  localparam int  MAX_PATTERNS = 32768;
  localparam int  READY_EDGES = 102;           // rising edges from the release of rst_n to ready

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  real         vin = 0.0;
  logic [14:0] model_therm;
  logic [14:0] pattern = '0;
  logic        drive_pattern = 1'b0;
  logic [14:0] therm;
  logic [3:0]  code;
  logic        ready;

  outskew_model #(.PARAMETERS(MODEL_PARAMETERS)) model (.clk(clk), .vin(vin), .therm(model_therm));
  assign therm = drive_pattern ? pattern : model_therm;
  outskew_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code), .ready(ready));

  always #(PERIOD_NS / 2) clk = ~clk;

  // REFERENCE
  // Comparator k (1 to 15) keeps a one when at least two of dk-1, dk, dk+1 are high, with d0 high and
  // d16 low. The code is the number of ones kept.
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

  function automatic logic [14:0] thermometer(int ones);
    logic [14:0] value = '0;
    for (int bit_index = 0; bit_index < ones; bit_index++) value[bit_index] = 1'b1;
    return value;
  endfunction

  // The model's own transition levels, found with reset held. A code from them passes the bubble
  // correction too, because crossed transitions leave bubbles in the model's therm.
  real transition [15];

  function automatic int code_at(real level);
    logic [14:0] bits;
    for (int k = 0; k < 15; k++) bits[k] = level > transition[k];
    return reference(bits);
  endfunction

  // SCOREBOARD
  // The encoder registers therm at each rising edge and puts out the code of the therm registered at
  // the edge before. Each capture carries the exact code of the captured therm and the range that the
  // input sampled at the falling edge before allows.
  typedef struct packed {
    int exact;
    int low;
    int high;
    int constructed;  // from the pattern's construction, -1 where none
  } capture_t;

  localparam capture_t CLEARED = '0;  // code 0 from cleared registers

  capture_t registered = CLEARED;
  capture_t sample_window = CLEARED;
  real      recent [SETTLE + 1];
  int       pattern_expected = -1;
  logic     scoring = 1'b0;
  int       failures = 0;
  int       checks = 0;
  int       reset_checks = 0;

  // sampled inputs, newest first, for the range that memory and the guard allow
  always @(negedge clk) begin
    real lowest, highest;
    for (int n = SETTLE; n > 0; n--) recent[n] = recent[n - 1];
    recent[0] = vin;
    lowest = recent[0];
    highest = recent[0];
    for (int n = 1; n <= SETTLE; n++) begin
      lowest = (recent[n] < lowest) ? recent[n] : lowest;
      highest = (recent[n] > highest) ? recent[n] : highest;
    end
    sample_window.low = code_at(lowest - GUARD);
    sample_window.high = code_at(highest + GUARD);
  end

  always @(negedge rst_n) registered = CLEARED;

  always @(posedge clk) begin
    capture_t leaving;
    capture_t captured;
    leaving = rst_n ? registered : CLEARED;
    if (rst_n) begin
      captured.exact = $isunknown(therm) ? -1 : reference(therm);
      captured.constructed = drive_pattern ? pattern_expected : -1;
      captured.low = drive_pattern ? captured.exact : sample_window.low;
      captured.high = drive_pattern ? captured.exact : sample_window.high;
      if ($isunknown(therm)) begin
        failures++;
        $display("therm %b unknown at %0t ps", therm, $time);
      end
      registered = captured;
    end
    #1 judge(leaving);
  end

  task automatic judge(capture_t expected);
    int value;
    if (!rst_n) begin
      reset_checks++;
      if (code !== 4'd0) begin
        failures++;
        $display("code %b in reset at %0t ps", code, $time);
      end
      return;
    end
    if (!scoring) return;
    checks++;
    value = $isunknown(code) ? -1 : int'(code);
    if (value != expected.exact || value < expected.low || value > expected.high
        || (expected.constructed >= 0 && value != expected.constructed)) begin
      failures++;
      if (failures <= 20)
        $display("code %0d at %0t ps: therm gives %0d, input allows %0d to %0d, constructed %0d",
                 value, $time, expected.exact, expected.low, expected.high, expected.constructed);
    end
  endtask

  // READY
  // ready rises on the READY_EDGES-th rising edge after rst_n is released and falls with rst_n.
  int edges_since_release = 0;
  int ready_low_checks = 0;
  int ready_high_checks = 0;
  int ready_drops = 0;

  always @(negedge rst_n) begin
    if (ready === 1'b1) ready_drops++;
    edges_since_release = 0;
    #0.1;
    if (ready !== 1'b0) begin
      failures++;
      $display("ready %b 0.1 ns after rst_n fell at %0t ps", ready, $time);
    end
  end

  always @(posedge clk) begin
    logic expected;
    if (rst_n) edges_since_release++;
    expected = rst_n && edges_since_release >= READY_EDGES;
    #1;
    if (ready !== expected) begin
      failures++;
      if (failures <= 20)
        $display("ready %b at %0t ps, %0d edges after release", ready, $time, edges_since_release);
    end
    if (rst_n && expected) ready_high_checks++;
    else if (rst_n) ready_low_checks++;
  end

  // STIMULUS
  // The input moves 0.1 ns after clk rises, at the start of tracking, and holds until the sample.
  task automatic convert(real level, int conversions = 1);
    repeat (conversions) begin
      @(posedge clk) #0.1 vin = level;
    end
  endtask

  task automatic find_transitions;
    for (int k = 0; k < 15; k++) begin
      real low = SEARCH_LOW;
      real high = SEARCH_HIGH;
      convert(low, SETTLE + 1);
      @(posedge clk) #0;
      if (model_therm[k] !== 1'b0) begin
        failures++;
        $display("comparator %0d is not low at %.3f V", k + 1, low);
      end
      convert(high, SETTLE + 1);
      @(posedge clk) #0;
      if (model_therm[k] !== 1'b1) begin
        failures++;
        $display("comparator %0d is not high at %.3f V", k + 1, high);
      end
      repeat (BISECTIONS) begin
        real middle = 0.5 * (low + high);
        convert(middle, SETTLE + 1);
        @(posedge clk) #0;
        if (model_therm[k] === 1'b1) high = middle;
        else low = middle;
      end
      transition[k] = 0.5 * (low + high);
    end
  endtask

  // PATTERN LIST
  logic [14:0] patterns [MAX_PATTERNS];
  int          constructed [MAX_PATTERNS];
  int          pattern_count = 0;
  int          seed = 17;

  function automatic void add(logic [14:0] value, int expected);
    patterns[pattern_count] = value;
    constructed[pattern_count] = expected;
    pattern_count++;
  endfunction

  task automatic build_patterns;
    // every thermometer code
    for (int ones = 0; ones <= 15; ones++) add(thermometer(ones), ones);

    // every single bubble: one two or more places from the boundary is removed, and one beside it
    // (1 0 1 0) gives the raw count of ones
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
  endtask

  // Each pattern changes between the earliest and the latest decision after clk falls.
  task automatic drive_patterns;
    for (int index = 0; index < pattern_count; index++) begin
      @(negedge clk);
      #(DECISION_EARLIEST_NS + (DECISION_LATEST_NS - DECISION_EARLIEST_NS) * ($urandom(seed) % 1001) / 1000.0);
      pattern = patterns[index];
      pattern_expected = constructed[index];
      drive_pattern = 1'b1;
    end
  endtask

  // RUN
  int scheduled = 0;

  initial begin
    // TRANSITIONS, RESET HELD
    find_transitions;
    for (int k = 0; k < 15; k++) $display("transition %0d = %.3f mV", k + 1, transition[k] * 1e3);

    // reset released between edges, and every code judged from the next edge on
    @(negedge clk) #2 rst_n = 1'b1;
    scoring = 1'b1;

    // NOISE-FREE RAMPS
    // up and down over and beyond the window, then the rails
    for (real level = RAMP_LOW; level <= RAMP_HIGH; level += RAMP_STEP) convert(level);
    for (real level = RAMP_HIGH; level >= RAMP_LOW; level -= RAMP_STEP) convert(level);
    convert(0.0, 3);
    convert(VDD, 3);
    convert(0.9, 3);

    // RANDOM LEVELS
    // mostly within 0.1 V of the window, now and then a rail, each held for 1 to 20 conversions
    for (int n = 0; n < RANDOM_LEVELS; n++) begin
      real level;
      int choice;
      choice = $urandom(seed) % 20;
      if (choice == 0) level = 0.0;
      else if (choice == 1) level = VDD;
      else level = 0.65 + 0.5 * ($urandom(seed) % 100001) / 100000.0;
      convert(level, 1 + $urandom(seed) % LONGEST_HOLD);

      // reset held for three edges in the middle of the run
      if (n == RANDOM_LEVELS / 2) begin
        @(negedge clk) #1.3 rst_n = 1'b0;
        convert(level, 3);
        @(negedge clk) #2.7 rst_n = 1'b1;
      end
    end
    convert(0.9, 3);

    // BUBBLE PATTERNS
    build_patterns;
    drive_patterns;
    repeat (3) @(negedge clk);

    // every conversion after the first release must have been judged
    scored_end;
  end

  task automatic scored_end;
    if (checks < pattern_count + RANDOM_LEVELS + 2 * int'((RAMP_HIGH - RAMP_LOW) / RAMP_STEP)) begin
      failures++;
      $display("only %0d codes were judged", checks);
    end
    if (reset_checks == 0) begin
      failures++;
      $display("no code was judged in reset");
    end

    // both releases must have shown the whole wait, and the reset in mid-run must have found ready high
    if (ready_low_checks < 2 * (READY_EDGES - 1) || ready_high_checks == 0 || ready_drops == 0) begin
      failures++;
      $display("ready was seen low %0d and high %0d times, and dropped %0d times", ready_low_checks,
               ready_high_checks, ready_drops);
    end
    $display("checks = %0d", checks);
    $display("reset_checks = %0d", reset_checks);
    $display("ready_low_checks = %0d", ready_low_checks);
    $display("ready_high_checks = %0d", ready_high_checks);
    $display("failures = %0d", failures);
    $finish(0);
  endtask

endmodule
