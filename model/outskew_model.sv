// Real-number model of the Outskew converter, built from transistor characterisation at one corner.
`timescale 1ns / 1ps

module outskew_model #(
  parameter PARAMETERS = "outskew_model.txt",  // written by model/model_run.py
  parameter int SEED = 1,                      // random decisions of slow comparators
  parameter real HALF_PERIOD_NS = 5.0          // clk falling to clk rising, 100 MS/s
) (
  input  logic        clk,
  input  real         vin,
  output logic [14:0] therm                    // therm[k-1] is comparator k, high above its trip point
);

  localparam int COMPARATORS = 15;

  // PARAMETERS
  real    gain, offset, memory;                // sampler: held = offset + gain * vin when settled
  real    tap [1:COMPARATORS];
  real    comparator_offset [1:COMPARATORS];
  real    step [1:COMPARATORS];                // trip point shift per trim code
  integer code [1:COMPARATORS];                // trim code applied, -8 to +7
  real    decision_ns [1:COMPARATORS];         // clk falling to dk at 1 mV from the trip point
  real    trip [1:COMPARATORS];

  integer file, fields, index, code_read;
  real    tap_read, offset_read, step_read, decision_read;

  initial begin
    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "outskew_model: cannot open %0s", PARAMETERS);
    fields = $fscanf(file, " sampler %f %f %f", gain, offset, memory);
    if (fields != 3) $fatal(1, "outskew_model: %0s has no sampler line", PARAMETERS);
    for (int k = 1; k <= COMPARATORS; k++) begin
      fields = $fscanf(file, " comparator %d %f %f %f %d %f", index, tap_read, offset_read, step_read,
                       code_read, decision_read);
      if (fields != 6 || index != k)
        $fatal(1, "outskew_model: %0s has no line for comparator %0d", PARAMETERS, k);
      tap[k] = tap_read;
      comparator_offset[k] = offset_read;
      step[k] = step_read;
      code[k] = code_read;
      decision_ns[k] = decision_read;
      if (code[k] < -8 || code[k] > 7)
        $fatal(1, "outskew_model: trim code %0d of comparator %0d is outside -8 to +7", code[k], k);
      trip[k] = tap[k] + comparator_offset[k] + code[k] * step[k];
    end
    $fclose(file);
  end

  // SAMPLER
  // The held value relaxes towards the settled one and keeps the share memory of its last value.
  real  held;
  logic first = 1'b1;
  event sampled;

  always @(negedge clk) begin
    real settled;
    settled = offset + gain * vin;
    held = first ? settled : settled + memory * (held - settled);
    first = 1'b0;
    ->sampled;
  end

  // COMPARATORS
  // Each decision appears its decision time after clk falls. One that would come after clk rises
  // is not resolved by the transistors, so it is drawn at random when clk rises.
  integer random_state = SEED;

  initial therm = '0;

  for (genvar k = 1; k <= COMPARATORS; k++) begin : comparator
    always @(sampled) begin
      logic decision;
      if (decision_ns[k] <= HALF_PERIOD_NS) begin
        decision = held > trip[k];
        #(decision_ns[k]) therm[k-1] = decision;
      end else begin
        #(HALF_PERIOD_NS) therm[k-1] = $random(random_state) & 1;
      end
    end
  end

endmodule
