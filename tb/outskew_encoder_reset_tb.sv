`timescale 1ns / 1ps

module outskew_encoder_reset_tb;

  localparam real PERIOD_NS = 10.0;
  localparam int LOOKS = 74;
  localparam int READY_EDGES = 102;  // rising edges from the release of rst_n to ready

  logic        clk = 1'b0;
  logic        clk_enable = 1'b0;
  logic        rst_n = 1'b1;
  logic [14:0] therm = '1;
  logic [3:0]  code;
  logic        ready;

  outskew_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code), .ready(ready));

  always #(PERIOD_NS / 2) if (clk_enable) clk = ~clk;

  int unknown_outputs = 0;
  int checks = 0;
  logic in_reset = 1'b0;
  int seed = 5;

  // Every bit that is X, Z or high while reset is asserted counts once per look.
  task automatic look(string where, bit counted = 1'b1);
    if (counted) checks++;
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      if (code[bit_index] !== 1'b0) begin
        unknown_outputs++;
        $display("%s: code[%0d] = %b at %0t ps", where, bit_index, code[bit_index], $time);
      end
    end
    if (ready !== 1'b0) begin
      unknown_outputs++;
      $display("%s: ready = %b at %0t ps", where, ready, $time);
    end
  endtask

  // any output change during reset is looked at as it happens
  always @(code or ready) if (in_reset) look("change in reset", 1'b0);

  // After the first reset every output stays known on both clock edges.
  logic reset_seen = 1'b0;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(clk) begin
    #0.1;
    if (reset_seen && ($isunknown(code) || $isunknown(ready))) begin
      unknown_outputs++;
      $display("unknown output after reset: code = %b, ready = %b at %0t ps", code, ready, $time);
    end
  end

  task automatic assert_reset(string where);
    rst_n = 1'b0;
    in_reset = 1'b1;
    #0.1 look(where);
  endtask

  task automatic release_reset;
    in_reset = 1'b0;
    rst_n = 1'b1;
  endtask

  // The clock runs until ready is high, so the reset that follows must clear it.
  task automatic fill_pipeline;
    therm = '1;
    clk_enable = 1'b1;
    repeat (READY_EDGES - 1) @(posedge clk);
    #1;
    if (ready !== 1'b0) begin
      unknown_outputs++;
      $display("ready = %b one edge early", ready);
    end
    @(posedge clk) #1;
    if (code !== 4'd15 || ready !== 1'b1) begin
      unknown_outputs += 5;
      $display("no code 15 and ready before the reset case, code = %b, ready = %b", code, ready);
    end
  endtask

  initial begin
    // POWER-UP WITH CLK STOPPED LOW
    #3 assert_reset("power-up, clk stopped low");
    repeat (10) begin
      #5 therm = 15'($urandom(seed));
      look("power-up, clk stopped low");
    end
    release_reset;

    // CLK RUNNING
    // Reset falls between edges, and the outputs are looked at on both edges while therm moves.
    fill_pipeline;
    #2.3 assert_reset("clk running");
    repeat (20) begin
      @(negedge clk) #1 therm = 15'($urandom(seed));
      look("clk running, falling edge");
      @(posedge clk) #0.1 look("clk running, rising edge");
    end

    // first codes after release stay known, and the register starts from zero
    @(negedge clk) therm = '1;
    release_reset;
    @(posedge clk) #0.1;
    if (code !== 4'd0 || ready !== 1'b0) begin
      unknown_outputs += 5;
      $display("first code after release = %b, not 0, ready = %b", code, ready);
    end
    @(posedge clk) #0.1;
    if (code !== 4'd15 || ready !== 1'b0) begin
      unknown_outputs += 5;
      $display("second code after release = %b, not 15, ready = %b", code, ready);
    end

    // CLK STOPPED HIGH
    @(posedge clk) clk_enable = 1'b0;
    #20 assert_reset("clk stopped high");
    repeat (10) begin
      #5 therm = 15'($urandom(seed));
      look("clk stopped high");
    end
    release_reset;

    // CLK STOPPED LOW
    fill_pipeline;
    @(negedge clk) clk_enable = 1'b0;
    #20 assert_reset("clk stopped low");
    repeat (10) begin
      #5 therm = 15'($urandom(seed));
      look("clk stopped low");
    end
    release_reset;

    // every case must have been looked at
    if (checks != LOOKS) unknown_outputs += 4 * LOOKS;
    $display("looks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
