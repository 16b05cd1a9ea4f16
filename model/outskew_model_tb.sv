// Finds the fifteen code transitions of the model by bisection at settled inputs.
`timescale 1ns / 1ps

module outskew_model_tb;

  parameter PARAMETERS = "outskew_model.txt";
  parameter int SEED = 1;

  localparam real HALF_PERIOD_NS = 5.0;
  localparam real READ_DELAY_NS = 0.5;  // after clk rises, once random decisions are drawn
  localparam int  SETTLE = 24;          // conversions a level, so the sampler's memory has died away
  localparam int  STEPS = 24;           // 0.6 V / 2^24 is well under a microvolt
  localparam real LOWEST = 0.6;
  localparam real HIGHEST = 1.2;

  logic        clk = 1'b1;
  real         vin = 0.9;
  logic [14:0] therm;

  outskew_model #(.PARAMETERS(PARAMETERS), .SEED(SEED), .HALF_PERIOD_NS(HALF_PERIOD_NS)) model (
    .clk(clk), .vin(vin), .therm(therm)
  );

  // Code of the last conversion of a level, as the number of ones.
  task automatic convert(input real level, output int ones);
    vin = level;
    for (int conversion = 0; conversion < SETTLE; conversion++) begin
      #(HALF_PERIOD_NS) clk = 1'b0;
      #(HALF_PERIOD_NS) clk = 1'b1;
      #(READ_DELAY_NS);
    end
    ones = $countones(therm);
  endtask

  // TRANSITIONS
  // Transition k is the lowest input whose code is k or more.
  initial begin
    real low, high, middle;
    int ones;
    #1;
    for (int k = 1; k <= 15; k++) begin
      low = LOWEST;
      high = HIGHEST;
      for (int step = 0; step < STEPS; step++) begin
        middle = (low + high) / 2.0;
        convert(middle, ones);
        if (ones >= k) high = middle;
        else low = middle;
      end
      $display("transition %0d = %.9f", k, (low + high) / 2.0);
    end
    $finish;
  end

endmodule
