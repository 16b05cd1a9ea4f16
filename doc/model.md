# Real-number model

The model is a SystemVerilog description of the converter in real numbers, run in Icarus. It
carries the sampler as a gain, an offset and a memory, and each comparator as a trip point, a trim
step and a decision time. All of them come from transistor runs at the corner being modelled, and
the trim codes come from runs at tt, 1.8 V and 27 C with the same mismatch. Two command benches use
it: linearity, which gives DNL and INL after trim over mismatch samples, and agreement, which holds
the model's code transitions against those of the transistor converter.

## Equations

At each falling edge of clk the sampler takes

    settled = offset + gain * vin
    held    = settled + memory * (held_before - settled)

and comparator k decides against

    trip_k = tap_k + offset_k + code_k * step_k

so that therm[k-1] is high when held is above trip_k. Each bit changes its decision time after clk
falls. A comparator whose decision time is longer than the half-period (5 ns) has not decided when
clk rises, and its bit is then drawn from a generator seeded by the parameter SEED. We take the
decision time at 1 mV from the trip point as the comparator's time at any input, because the
discharge of the sense nodes sets it and the input difference barely moves it.

Icarus 13 takes the real input port as it stands.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| clk | in | logic | converter clock, sampling on the falling edge |
| vin | in | real | input in volts |
| therm[14:0] | out | logic | therm[k-1] is comparator k, valid before clk rises again |

| Parameter | Default | Meaning |
|---|---|---|
| PARAMETERS | outskew_model.txt | path of the parameter file |
| SEED | 1 | seed of the random decisions |
| HALF_PERIOD_NS | 5.0 | time from clk falling to clk rising |

The parameter file has one line for the sampler and one for each comparator, in volts and ns.

| Line | Fields |
|---|---|
| sampler | gain, offset, memory |
| comparator | k, tap, offset at the centre code, step, trim code, decision time |

A comparator that never decided in its characterisation cycle is written with 1000 ns. The model
stops with a message on a missing file, a missing line or a code outside -8 to +7.

model/outskew_model_tb.sv finds the model's transitions. Transition k is the lowest input whose
code, the number of ones in therm, is k or more. Each is bisected over 0.6 to 1.2 V in 24 halvings,
and every level is held for 24 conversions so that the sampler's memory has died away.

## Characterisation

The fifteen comparators are characterised together in one deck (model/comparators.inc). The slices
sit on their ladder with the converter's bias, clock generator, wire estimates and kit-inverter
loads, and each comparator has its own input through 1 kOhm and its own trim pins. One ngspice
process serves a corner. A single transient runs at the converter's 10 ns period and is paused
0.1 ns after every rising clk edge, where the fifteen outputs are read and the inputs and codes for
the next conversion are set. The tap voltages are read at the operating point of the same run.

- At tt, each trip point at the centre code is bisected within 24 mV of its tap in six halvings
  (0.75 mV), and then again at a code near the one that will be used, which gives the step. The
  trim code is the nearest integer to minus offset over step, clamped to -8 and +7, since +8 would
  read as -8 on four bits.
- At the corner being modelled, each trip point is bisected at its trim code in six halvings. Three
  more conversions sit 20 mV below it, 1 mV above it and 1 mV below it. The rising and the falling
  decision are timed from clk falling through half the supply to dk crossing it, and the longer of
  the two is the decision time. Last, the trip point at the centre code (or at the next code where
  the trim code is 0) is bisected in five halvings, which gives the offset and the step. The
  model's trip point at the trim code is then exactly the measured one.

signoff passes each mismatch sample's seed as `.option seed=N` in the header, and ngspice draws
every device's mismatch from it in netlist order. The linearity bench runs the same deck under the
tt includes with the sample's own seed line, and tests/test_mismatch_seed.py shows that the
threshold and resistor draws agree to within 1 nV and 1e-9 between slow_cold and tt.

The decks run at reltol 3e-4 with steps of at most 0.1 ns. At the default reltol the arbiter's race
moved trip points by up to 5 mV from one bisection to the next.

## Benches

linearity runs once for every mismatch sample at slow_cold (row linearity_yield). It finds the
trim codes at tt, characterises the comparators at slow_cold and runs the model with an ideal
sampler, because end-point DNL and INL of settled transitions do not change with a linear sampler.
It prints dnl_lsb and inl_lsb against the line through the first and last transition, and within,
which is 1 when both are at most 0.5 LSB.

agreement runs once a corner without mismatch (row model_agreement). It characterises the
comparators as above and then runs the transistor converter (netlist/outskew_adc.spice, trim pins
set to the codes found at tt) in one paused transient:

- Five settled conversions at 0.780 to 1.020 V give the sampler's settled held value, the first from
  the operating point and each later one after 50 ns of clk held high. The held value is the mean
  of the held node from 0.5 ns after clk falls to the median decision time. Gain and offset are the
  straight line through them.
- One conversion at 0.780 V straight after 1.020 V gives the memory.
- The search then brackets each transition in held-node terms, from each conversion's count of
  ones, starting at the model's own transition and ending when the bracket is 2 mV wide or after 80
  conversions. The sampler's memory is taken into account in choosing each input, and the bracket is
  referred to the input through the settled conversions.

error_lsb is the largest distance from a model transition to the far end of the transistor bracket,
in 16 mV LSB.

## Results

| Bench | Run | Figures | From |
|---|---|---|---|
| linearity | | | model, schematic characterisation |
| agreement | | | model and schematic converter |

## CPU time

| Bench | Part | CPU time |
|---|---|---|
| linearity | one sample | |
| agreement | one corner | |

## Open points

- Both benches simulate the schematic slice, which they include themselves, and list only the leaf
  blocks. The extracted slice has about three times the devices.
- The trim is modelled as linear in the code. Only the trip point at the applied code is exact.
- The transistor converter is read through its held node, so the agreement figure assumes that a
  comparator's decision depends on the held node's mean over the window above.
