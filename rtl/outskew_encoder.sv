// Bubble-corrected thermometer-to-binary encoder for the fifteen comparator outputs.
module outskew_encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [14:0] therm,   // therm[k-1] is comparator k's output dk
  output logic [3:0]  code,
  output logic        ready    // high once every code is valid after reset
);

  // Capture therm at the input. The comparators settle as little as 0.6 ns before the
  // capturing edge at the slow corner, which leaves no room for the encoder ahead of a
  // register, so the encoder sits between two registers and code lags therm by one clock.
  logic [14:0] therm_q;
  logic [14:0] corrected;
  logic [3:0]  count;

  // INPUT REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) therm_q <= '0;
    else        therm_q <= therm;
  end

  // BUBBLE CORRECTION
  // Each bit takes the majority of itself and its two neighbours, with a one below d1 and a
  // zero above d15. A single bubble two or more places from the boundary is removed, so the
  // code is exact. A bubble beside the boundary (the pattern 1 0 1 0) keeps its raw count of
  // ones, which lies midway between the two thermometer codes it could come from.
  logic [16:0] padded;
  assign padded = {1'b0, therm_q, 1'b1};

  always_comb begin
    for (int k = 0; k < 15; k++) begin
      corrected[k] = (padded[k] & padded[k + 1]) | (padded[k + 1] & padded[k + 2])
                   | (padded[k] & padded[k + 2]);
    end
  end

  // ONES COUNT
  always_comb begin
    count = '0;
    for (int k = 0; k < 15; k++) count = count + 4'(corrected[k]);
  end

  // OUTPUT REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else        code <= count;
  end

  // READY
  // After power-up the comparators decide against vbias while it is still charging, so ready waits
  // the bias start-up limit of 1000 ns (100 clocks at 100 MHz) from the release of rst_n, plus the
  // two clocks that a decision takes through therm_q and code.
  localparam int BIAS_STARTUP_CYCLES = 100;
  localparam int READY_CYCLES = BIAS_STARTUP_CYCLES + 2;

  logic [6:0] startup_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      startup_count <= '0;
      ready         <= 1'b0;
    end else if (!ready) begin
      startup_count <= startup_count + 7'd1;
      ready         <= startup_count == 7'(READY_CYCLES - 1);
    end
  end

endmodule
