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
decisions no more than 0.75 mV apart (wider at a second code, as below). Each probe's decision
narrows its comparator's bracket, so a search can never leave it. Where the next probe goes comes
from the time difference t(aref) - t(ain) between the edges of the two threshold inverters, which
each conversion reads at half the supply. It rises by 10 to 24 ps a millivolt at tt, 1 to 16 at
slow_cold and 15 to 33 at fast_hot, and at tt it is straight within about 10 mV of the trip point.
Its zero lies up to 1.4 mV to either side of the decision at tt and up to 10.6 mV at slow_cold
(failure note "Edge-time zero off the trip point"), so it places probes and decides nothing.

- The first probe is at the tap, or at the trip point expected from an earlier search. Its time
  difference and a gain of 15 ps/mV give the second. Once a line fitted to the probes within 12 mV
  gives the zero (or one probe and the gain of an earlier search in the same deck do), the zero is
  probed. The probes then step away from it towards the trip point, 1.5 mV first and twice as far
  each time, until the bracket is narrower than the step, and the bracket is then halved.
- The search at a second code, which gives the step, ends at 0.33 mV a code of shift where that is
  wider than 0.75 mV, so a step is known to 0.16 mV as it was from six halvings of the step window.
- At tt, each trip point at the centre code is searched within 64 mV of its tap, and then again at
  a code near the one that will be used and at least two from the centre, which gives the step. The
  trim code is the nearest integer to minus offset over step, clamped to -8 and +7, since +8 would
  read as -8 on four bits.
- At the corner being modelled, each trip point is searched at its trim code. A lead conversion
  20 mV to one side follows, then four conversions 1 mV and 3 mV beyond the bracket, on alternate
  sides. Odd comparators start below and even ones above, so that half of the fifteen decide each way
  in every conversion. Every edge of dk in the four conversions is timed from clk falling through
  half the supply to dk crossing it, and the slowest is the decision time. The offset at the centre
  code is the trimmed trip point less the trim code times the step found at tt, so the model's trip
  point at the trim code is exactly the measured one. The step at the corner itself is not searched,
  because it does not move the model's transitions at the codes applied.
- The windows are wide because trim codes found at tt left some trip points more than 2 LSB from
  their taps at slow_cold, and the step between two codes reached 46 mV there at the ends of the
  code range and across the sign boundary. Each trip point is searched within 64 mV of its tap, and
  the trip point at tt's second code within -1 to 50 mV a code of shift. A trip point outside its window stops the bench
  with an error, because it is then not known.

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
At slow_cold it searches the trip point at the trim code and times the decisions, but leaves out the
search at a second code. The model's transitions at the codes applied are the measured trip points
whatever the step, so the model file carries the step found at tt and the offset referred back with
it. Two samples gave the same DNL and INL both ways, and the bench took 368 s of CPU a sample
against 438 s.
It prints dnl_lsb and inl_lsb against the line through the first and last transition, and within,
which is 1 when both are at most 0.5 LSB.

agreement runs once a corner without mismatch (row model_agreement). It characterises the
comparators as above, without the step search for the same reason as linearity, and then runs the transistor converter (netlist/outskew_adc.spice, trim pins
set to the codes found at tt) in one paused transient:

- Five settled conversions at 0.780 to 1.020 V give the sampler's settled held value, the first from
  the operating point and each later one after 30 ns of clk held high. The held value is the mean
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

Both benches ran on the schematic slice with `signoff sim signoff/outskew.toml`, one bench at a
time, while other simulations kept the machine loaded (load average 9 to 12 on eight cores).
Neither row is met.

| Bench | Run | Figures | From |
|---|---|---|---|
| linearity | `linearity --corner slow_cold --samples 3` | within 1, 1 and 0, dnl_lsb 0.35, 0.49 and 4.41, inl_lsb 0.49, 0.46 and 4.41 | model from schematic characterisation |
| linearity | all 30 samples in a clean-clone `.ci/run` (with the KLU converter decks) | within 1 in 3 of 25 samples; 5 samples stopped because a trip point at slow_cold lay outside the search range around its tap | model from schematic characterisation |
| linearity | all 30 samples in a clean-clone `.ci/run` on commit 2a8c3f6, with the wider windows and no second-code search at slow_cold | within 1 in 3 of 30 samples (0.1); dnl_lsb 0.34 to 4.06, median 0.82; inl_lsb 0.35 to 4.41 | model from schematic characterisation |
| agreement | the same run | error_lsb 0.77, 2.25 and 0.57 at tt, slow_cold and fast_hot | model against the schematic converter |
| agreement | `agreement` at all three corners, without the step search and with 3 settling periods | error_lsb 0.79, 1.92 and 0.57; 55, 76 and 60 conversions | model against the schematic converter |
| agreement | `agreement --corner tt` | error_lsb 0.80, sampler_gain 0.969, sampler_offset_mv 23.6, sampler_memory 0.30, sampler_fit_mv 1.5, 52 conversions | model against the schematic converter |
| agreement | `agreement --corner slow_cold` | error_lsb 1.96, sampler_gain 0.943, sampler_offset_mv 35.4, sampler_memory 0.37, sampler_fit_mv 0.25, 77 conversions | model against the schematic converter |
| agreement | `agreement --corner fast_hot` | error_lsb 0.58, sampler_gain 0.967, sampler_offset_mv 32.2, sampler_memory 0.27, sampler_fit_mv 1.6, 60 conversions | model against the schematic converter |

The three linearity samples give a yield of 0.67 against 0.9. In seeds 1 and 2 the trim codes found
at tt left trimmed trip points up to 4.7 and 9.1 mV from their taps at slow_cold, and both were
within 0.5 LSB with little margin. In seed 3 comparator 13 followed its own last decision by more
than 3 mV, so no decision time was measured, the model drew its bit at random and DNL and INL came
out at 4.4 LSB. In agreement at tt every comparator took code 0, and the model's transitions lie
2.5 mV (transition 1) to 12.8 mV (transition 14) above the converter's, at slow_cold 8.6 mV to
31.3 mV (transition 15) and at fast_hot 1.6 mV to 9.2 mV (transition 15), because one held value does not describe the held node's movement during
evaluation. All three are written up with the design failure notes.

### Search against halving

On seed 1 at tt, trim at the centre code, one deck ran the earlier characterisation's halving (a
conversion at the taps, then six halvings of 64 mV) and then the present search, from the taps
again after a lead 20 mV below (scratch bench on `signoff sim ... --corner tt --samples 2`, seed 1).
Halving took seven conversions and left brackets of 1 mV. The search took six and left brackets of
0.23 to 0.75 mV. The middles of the two brackets differed by 0.62 mV at most (comparator 5) and by
0.27 mV on average, within the sum of the two half-brackets (0.875 mV) for every comparator.

### Planted fault

tests/faults/bottom_segment_narrow_strips.patch draws the four strips of the converter's bottom
ladder segment 1.43 um wide, so the segment is about 125 Ohm (four 501 Ohm strips, from an
operating point of one strip at tt) in place of 32 Ohm. The model's comparators are characterised
on their own ladder and do not see it. The agreement bench ran at tt on a copy of the tree with the
patch applied (`signoff sim signoff/outskew.toml agreement --corner tt` in the copy).

| Run | error_lsb | Widest bracket | Conversions |
|---|---|---|---|
| clean, tt | 0.80 | 2.04 mV | 52 |
| patched, tt | 5.79 | 58.2 mV | 80 |

With the patch the converter's transition 1 moved up by 37 mV, as tap 1 did, and the upper
transitions crowded together. The model's transitions moved too (23 mV at transition 1), because
the sampler offset that it takes from the same converter rose from 23.6 to 39.2 mV. The converter's
search stopped at its limit of 80 conversions with transitions 12 to 15 still in one 58 mV
bracket, judged at its far end. Transitions 1 to 11 were bracketed to 2 mV, and transition
11 alone lies 33 mV (2.1 LSB) from the model's. The row is not met on the clean design either, so
signoff cannot show this fault turning a passing row into a failing one until model_agreement
passes.

## CPU time

From the benches' own cpu lines, each on one thread of the loaded machine.

| Bench | Part | Conversions | CPU time |
|---|---|---|---|
| linearity | tt search | 11 to 12 | 150 to 186 s |
| linearity | slow_cold characterisation | 21 to 22 | 321 to 347 s |
| linearity | one sample | 32 to 34 | 471 to 533 s, so about 250 min for the row's 30 samples |
| agreement | comparators at tt (one deck) | 22 | 305 s |
| agreement | converter at tt | 52 and 20 held periods | 837 s |
| agreement | tt | | 1141 s (19 min) |
| agreement | comparators at slow_cold (tt search in its own deck, then one deck at slow_cold) | 10 and 24 | 503 s |
| agreement | converter at slow_cold | 77 and 20 held periods | 1105 s |
| agreement | slow_cold | | 1608 s (27 min) |
| agreement | comparators at fast_hot (tt search in its own deck, then one deck at fast_hot) | 10 and 19 | 443 s |
| agreement | converter at fast_hot | 60 and 20 held periods | 1210 s |
| agreement | fast_hot | | 1654 s (28 min) |

Before this, on the ratioed inverter and with the sparse solver, a linearity sample took 11 min
(31 conversions) and agreement 37 min at tt (31 and 69 conversions). Both benches are still far
above what `.ci/run` can carry within its 45-minute aim: the linearity row's 30 samples take about
250 CPU minutes, agreement 19 to 28 a corner, and the planted fault reruns agreement at every
corner.

Where the time goes, from ngspice's own counts in a deck of fifteen slices at tt:

- Reading the deck and expanding the kit's subcircuits takes 9 to 11 s, once for each deck (two a
  linearity sample, two or three an agreement corner).
- The operating point took 25 s with the sparse solver and under 2 s with KLU.
- A conversion is about 200 accepted time points and 1,000 Newton iterations. With KLU it took
  about 12 s, of which 77 % went to evaluating the devices, 8 % to factoring and 3 % to solving.
  With the sparse solver it took 23 to 26 s.
- Pausing, altering the sources and reading the outputs and edge times costs under 0.1 s a
  conversion.

reltol and the 0.1 ns step limit were left as they are, because looser settings scatter the trip
points by millivolts (failure note "Trip points scattered at the converter decks' step limit"). The
conversions themselves are the cost. The search saves two conversions of the seven a halving takes
at tt, but at slow_cold the trip points lay up to 10.6 mV from the edge-time zeros, and for some
comparators the zero from the probe at the tap fell on the wrong side of the decision, which sent
the next probes to halving. The searches there took as many conversions as halving or more. The
lower cost comes from KLU.

## Open points

- Both benches simulate the schematic slice, which they include themselves, and list only the leaf
  blocks. The extracted slice has about three times the devices.
- The trim is modelled as linear in the code. Only the trip point at the applied code is exact.
- The transistor converter is read through its held node, so the agreement figure assumes that a
  comparator's decision depends on the held node's mean over the window above.
- The converter's search needed 77 of its 80 conversions at slow_cold, where the transitions lie up
  to 31 mV from the model's, and ran out with the planted fault. A transition left wider than 2 mV is
  judged at the far end of its bracket and printed as bracket_max_mv.
- When the zero from the first probe of a search falls outside the bracket that the probe leaves,
  the search halves the whole bracket. At slow_cold that cost some comparators two or three
  conversions that a probe just inside the bracket would have saved.
