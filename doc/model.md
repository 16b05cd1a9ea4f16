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
slowest decision within a few millivolts of the trip point as the comparator's time at any input,
because the discharge of the sense nodes sets it and the input difference barely moves it.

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

Every search brackets the trip points of all fifteen comparators at once, each between two
decisions no more than 0.75 mV apart. Each probe's decision narrows its comparator's bracket, so a
search can never leave it. Where the next probe goes comes from the time difference t(aref) - t(ain)
between the edges of the two threshold inverters, which each conversion reads at half the supply.
It rises by 13 to 24 ps a millivolt at tt and is straight within about 10 mV of the trip point, but
its zero lies up to 1.4 mV to either side of the decision (failure note "Edge-time zero off the
trip point"), so it places probes and decides nothing.

- The first probe is at the tap, or at the trip point expected from an earlier search. Its time
  difference and a gain of 15 ps/mV give the second. From then on a line fitted to the probes within
  12 mV gives the zero, and the probes halve the bracket inside a window of 1.5 mV either side of it.
  A window that the decisions leave is widened twice over, and after three widenings the whole
  bracket is halved.
- A later search in the same deck takes the gain and, for each comparator, the offset of its trip
  point from its zero, and starts with a window of 0.6 mV either side of the zero plus that offset.
  These searches usually close in three conversions.
- At tt, each trip point at the centre code is searched within 32 mV of its tap, and then again at
  a code near the one that will be used and at least two from the centre, which gives the step. The
  trim code is the nearest integer to minus offset over step, clamped to -8 and +7, since +8 would
  read as -8 on four bits.
- At the corner being modelled, each trip point is searched at its trim code. A lead conversion
  20 mV to one side follows, then four conversions 1 mV and 3 mV beyond the bracket, on alternate
  sides. Odd comparators start below and even ones above, so that half of the fifteen decide each way
  in every conversion. Every edge of dk in the four conversions is timed from clk falling through
  half the supply to dk crossing it, and the slowest is the decision time. Last, the trip point at the
  centre code (or at least two codes off where the trim code is 0) is searched, which gives the
  offset and the step. The model's trip point at the trim code is then exactly the measured one.

signoff passes each mismatch sample's seed as `.option seed=N` in the header, and ngspice draws
every device's mismatch from it in netlist order. The linearity bench runs the same deck under the
tt includes with the sample's own seed line, and tests/test_mismatch_seed.py shows that the
threshold and resistor draws agree to within 1 nV and 1e-9 between slow_cold and tt.

The decks run at reltol 3e-4 with steps of at most 0.1 ns. At the default reltol the arbiter's race
moved trip points by up to 5 mV from one bisection to the next. ngspice reads signoff's start-up
file, so it runs one thread in the hsa compatibility mode like every other deck of the project. The
decks select the KLU solver. A deck of fifteen slices has about 10,300 equations, and with the
default sparse solver the operating point took 25 s and a conversion 23 to 26 s of CPU, of which a
third went to factoring and solving. With KLU the operating point took 2 s and a conversion 12 s,
and the decisions of the first four conversions of a search were the same, with time differences
within 4 ps.

At slow_cold the trip points of the fifteen comparators in one deck are not independent. Three
bisections at the centre code, one plain and two with every conversion after a lead 20 mV below or
above, agreed within one 0.75 mV bracket for most comparators and moved comparator 14 by 2.3 mV, and
in the timed conversions some upper comparators kept their output 1 mV beyond the bracket or moved
against the input. That is why every edge counts towards the decision time.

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
  ones, and ends when every bracket is 2 mV wide or after 80 conversions. Each conversion also reads
  the time difference of every comparator in the converter. A transition's estimate is the model's
  own transition until one conversion has put its comparator within 12 mV of its zero, and from
  then on that zero (from the gain found at this corner) plus the comparator's offset from it. Each
  transition is probed first 0.8 mV below and 0.8 mV above its estimate, again if the estimate has
  moved by more than 0.4 mV, and otherwise by halving. The sampler's memory is taken into account in
  choosing each input, and the bracket is referred to the input through the settled conversions.

error_lsb is the largest distance from a model transition to the far end of the transistor bracket,
in 16 mV LSB.

## Results

Both benches ran on the schematic slice with `signoff sim` on a configuration that includes
signoff/outskew.toml and nothing else. Neither row is met.

| Bench | Run | Figures | From |
|---|---|---|---|
| linearity | slow_cold, seeds 1 and 2 (`--samples 2`) | dnl_lsb 1.45 and 0.94, inl_lsb 1.33 and 0.84, within 0 and 0 | model from schematic characterisation |
| agreement | tt, no mismatch | error_lsb 0.68, sampler_gain 0.987, sampler_offset_mv 12.8, sampler_memory 0.30, sampler_fit_mv 1.2, 69 conversions | model against the schematic converter |

In linearity the trim codes found at tt left trimmed trip points 3 to 17.5 mV from their taps at
slow_cold, because the steps and the centre-code trip points move with the corner. Every comparator
decided within 1.95 ns at slow_cold, so none was random in the model. In agreement every
comparator took code -1 at tt, and the model's transitions lie 3.4 mV (transition 1) to 10.9 mV
(transition 15) above the converter's. The converter's held node rises about 20 mV just after clk
falls and then falls 40 to 53 mV during evaluation, which one held value does not describe. Both are
written up with the design failure notes.

## CPU time

From the benches' own cpu lines, on one thread each, while the machine ran other simulations on all
eight cores.

| Bench | Part | CPU time |
|---|---|---|
| linearity | tt search (set-up, operating point, 13 conversions) | 270 to 300 s a sample |
| linearity | slow_cold characterisation (18 conversions) | 380 to 405 s a sample |
| linearity | one sample | 11 min, so about 330 min for the 30 samples of the row |
| agreement | comparators at tt (31 conversions in one process) | 590 s |
| agreement | converter (69 conversions and 20 held periods) | 1610 s |
| agreement | tt | 37 min, and about 5 min more at the other corners, which search at tt in a second process |

A conversion of the fifteen slices costs about 20 s of CPU at reltol 3e-4 on this machine, and about
two thirds of that at the default reltol, which scatters the trip points. The linearity row alone is
therefore well above the 60 CPU minutes planned for it.

## Open points

- Both benches simulate the schematic slice, which they include themselves, and list only the leaf
  blocks. The extracted slice has about three times the devices.
- The trim is modelled as linear in the code. Only the trip point at the applied code is exact.
- The transistor converter is read through its held node, so the agreement figure assumes that a
  comparator's decision depends on the held node's mean over the window above.
