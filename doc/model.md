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
slower of the two decisions 1 mV either side of the trip point as the comparator's time at any
input, because the discharge of the sense nodes sets it and the input difference barely moves it.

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
This is only valid for a comparator that keeps nothing of its last conversion, which the memory row
holds to 0.25 mV.

Each comparator follows its own procedure, and the deck converts until the slowest has finished, so
comparators that close early go on to their next task in the conversions that the others still
need. A comparator that has finished keeps its last input and code.

- The search brackets a trip point between two decisions no more than 0.75 mV apart. Each probe's
  decision narrows the bracket, so the search can never leave it. The next probe is placed from the
  time difference t(aref) - t(ain) between the edges of the two threshold inverters, which every
  conversion reads at half the supply: its zero, from a line through the probes so far, is the
  expected trip point, and the probes go 0.34 mV below it and then 0.34 mV above it. Once a decision
  lands on the wrong side of the expected trip point, a probe shows no pair of edges, or after four
  probes, the search steps out from the end that the last decision moved, 0.71 mV first and twice
  as far each time, and then halves the bracket.
- At tt, each trip point at the centre code is searched within 64 mV of its tap. The step is then
  read in one conversion at a code near the one that will be used and at least two from the
  centre, after the first conversion at that code, with the input where a 2.3 mV step would put
  the trip point there. The time
  difference there is small, so the step is the trip point's shift from the zero of that one
  conversion, and an error in the time gain hardly reaches it. The trim code is the nearest integer
  to minus offset over step, clamped to -8 and +7, since +8 would read as -8 on four bits.
- At the corner being modelled, each trip point is searched at its trim code. Two conversions
  follow, 1 mV beyond the bracket on the side that flips the output and then on the other side. The
  edge of dk in each is timed from clk falling through half the supply to dk crossing it, and the
  slower is the decision time. A comparator without an edge in either has not decided in time. The
  offset at the centre code is the trimmed trip point less the trim code times the step found at
  tt, so the model's trip point at the trim code is exactly the measured one. The step at the
  corner itself is not read, because it does not move the model's transitions at the codes applied.
- The first conversion of a deck starts from the operating point, where the sense stages' floating
  nodes are not at their working levels, and its time differences read up to twice their settled
  values at tt, or none at all. The first conversion after a code change read up to 3 mV off in the
  third comparator's first cut. Neither conversion counts, neither its decision nor its time
  difference, and the procedure asks for it again.

The zero of the time difference is not the trip point. The arbiter and the buffers between the
threshold inverters and the arbiter carry mismatch, and their offset in time refers to the input
through the time gain. On mismatch sample 1 at tt the decisions lay up to 2.2 mV from the zeros,
and at slow_cold up to 5.9 mV, or 10.8 mV in an earlier run of the sample at codes that differed by
one on five comparators (failure note "Edge-time zero off the trip point"). The zero
therefore places probes and decides nothing, and at tt the trimmed search starts from the centre
search's own offset from its zero.

signoff passes each mismatch sample's seed as `.option seed=N` in the header, and ngspice draws
every device's mismatch from it in netlist order. The linearity bench runs the same deck under the
tt includes with the sample's own seed line, and tests/test_mismatch_seed.py shows that the
threshold and resistor draws agree to within 1 nV and 1e-9 between slow_cold and tt. The header
also carries the `rshunt=1e12` option that the floating nodes between series MIM cells need, so
the decks do not set it again.

The decks run at reltol 3e-4 with steps of at most 0.1 ns and the KLU solver. At the default reltol
the edge-time differences moved by about 10 ps and two comparators decided the wrong way 2 mV from
their trip points; at 3e-4 conversions at the same input agree within 2 ps. Direct iteration and
source stepping fail on the fifteen slices before ngspice falls back to a transient operating point,
which costs about 30 s a deck at tt. Asking for the transient operating point at once
(`optran 0 0 0 100n 10u 0`) took 7 s at tt with the same time differences afterwards, but had not
finished after 5 minutes at slow_cold on mismatch sample 1, so the decks keep ngspice's whole
sequence. ngspice reads signoff's start-up file, so it runs one thread in the hsa compatibility mode
like every other deck of the project.

## Benches

linearity runs once for every mismatch sample at slow_cold (row linearity_yield). It finds the
trim codes at tt, characterises the comparators at slow_cold and runs the model with an ideal
sampler, because end-point DNL and INL of settled transitions do not change with a linear sampler.
At slow_cold it searches the trip point at the trim code and times the decisions, but reads no
step there. The model's transitions at the codes applied are the measured trip points whatever the
step, so the model file carries the step found at tt and the offset referred back with it. It
prints dnl_lsb and inl_lsb against the line through the first and last transition, and within,
which is 1 when both are at most 0.5 LSB.

agreement runs once a corner without mismatch (row model_agreement). It characterises the
comparators as above. At tt this is one deck, in which each comparator times its decisions at the
centre code before its step is read, keeps that search and timing if its code comes out 0, and
otherwise goes on to its trimmed search and timing as soon as its code is known. It then runs the
transistor converter
(netlist/outskew_adc.spice, trim pins set to the codes found at tt) in one paused transient:

- One conversion at 0.780 V from the operating point, whose held node the comparators' first kick
  leaves 31 mV low at tt, is not used.
- Five settled conversions at 0.780 to 1.020 V, each after 30 ns of clk held high, give the
  sampler's settled held value. The held value is the mean of the held node from 0.5 ns after clk
  falls to the median decision time. Gain and offset are the straight line through them.
- One conversion at 0.780 V straight after 1.020 V gives the memory.
- The search then brackets each transition in held-node terms, from each conversion's count of
  ones, and ends when every bracket is 2 mV wide or after 80 conversions. Each conversion also reads
  the time difference of every comparator in the converter. A transition's estimate is the model's
  own transition until one conversion has put its comparator within 12 mV of its zero, and from
  then on that zero (from the gain found at this corner) plus the comparator's offset from it. Each
  transition is probed first 0.8 mV below and 0.8 mV above its estimate, again if the estimate has
  moved by more than 0.4 mV, and otherwise by halving. The sampler's memory is taken into account in
  choosing each input, each conversion aims off by the amount the last one missed its held value,
  and the bracket is referred to the input through the settled conversions.

error_lsb is the largest distance from a model transition to the far end of the transistor bracket,
in 16 mV LSB.

## Results

Both benches ran on the schematic slice of the third comparator's first cut with
`signoff sim signoff/scratch_model.toml`, a configuration that includes signoff/outskew.toml, one
ngspice process a bench and two at most at once, while other simulations loaded the machine.

| Bench | Run | Figures | From |
|---|---|---|---|
| agreement | `agreement --corner tt` | error_lsb 0.101, sampler_gain 1.042, sampler_offset_mv -34.2, sampler_memory 0.29, sampler_fit_mv 0.63, bracket_max_mv 1.87, 56 conversions | model against the schematic converter |
| linearity | `linearity --corner slow_cold --samples 2` | within 0 and 0, dnl_lsb 3.47 and 6.11, inl_lsb 3.43 and 3.45 | model from schematic characterisation |

model_agreement is met at tt: every comparator took code 0, and the model's transitions lie
0.4 to 1.6 mV from the far ends of the converter's brackets. The other corners were not run.

linearity_yield is not met, and the comparator, not the model, stops it:

- The trim codes found at tt do not hold at slow_cold. The trimmed trip points lay up to 38.5 and
  47.8 mV from their taps at slow_cold, and the residual mostly takes the code's sign (+38.5 mV at
  code 7 and -35.7 mV at code -7 on sample 1), so the step at slow_cold is several times the 2.1 to
  2.4 mV read at tt, and the centre trip point moves as well.
- At slow_cold, dk settles after clk rises for some comparators (6.4 and 6.3 ns from clk falling on
  sample 1), so the model draws their bits at random (failure note "Decisions at clk rising at
  slow_cold").
- The comparators keep part of the last input and code (failure note "Trip points that follow the
  last input and code"), which the one-transient search assumes they do not.
- The offsets at tt reach 31 mV (comparator 13 of sample 1) against a sigma budget of 4 mV, and at
  slow_cold the decisions lie up to 5.9 mV from the edge-time zeros, so the stages after the
  threshold inverters carry offset of their own.

### Second revision

The same benches on the second revision's comparator, from a clean-clone `.ci/run` on commit
2a8c3f6: linearity within 1 in 3 of 30 samples (dnl_lsb 0.34 to 4.06, median 0.82), and agreement
0.77, 2.25 and 0.57 LSB at tt, slow_cold and fast_hot, because one held value did not describe the
held node's fall during evaluation.

### Planted fault

This ran on the second revision. tests/faults/bottom_segment_narrow_strips.patch draws the four strips of the converter's bottom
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

From the benches' own cpu lines, on one thread of the loaded machine. A conversion of a deck of
fifteen slices took 11 to 15 s, reading the deck and expanding the kit's subcircuits about 10 s,
and the operating point about 30 s, once a deck. Of a conversion, about 80% goes to evaluating the
devices, at about 200 accepted time points and 1,000 Newton iterations.

| Bench | Procedure | Conversions | CPU time |
|---|---|---|---|
| linearity, one sample | the second revision's, ported | 12 at tt, 15 at slow_cold | 345 s |
| linearity, one sample | present | 10 at tt, 14 and 16 at slow_cold | 360 s (sample 1), 371 s (sample 2) |
| agreement at tt | the second revision's, ported | 20 comparators, 80 converter | 1361 s (23 min), search held on one input |
| agreement at tt | present | 9 comparators, 56 converter | 1146 s (19 min) |

The budget is about 3 CPU minutes a linearity sample and about 20 an agreement corner, on the
schematic slice now and at about 1.5 times the cost once the slice is extracted. We cut conversions
where the figure's meaning does not change:

- Every comparator runs its own procedure, so the trimmed search and the timing of one comparator
  fill the conversions that another's search still needs.
- The search places its probes just either side of the expected trip point, so a comparator whose
  decision lies within 0.34 mV of its edge-time zero closes in two probes after the first.
- The step is read in one conversion at a second code (two with the conversion that does not
  count), where the second revision's search at that code took three to five. The step only
  chooses the code, and the model's transitions at the codes applied are the trip points measured
  at the corner.
- The decisions are timed in two conversions 1 mV beyond the bracket, not after a lead conversion
  and at 1 and 3 mV, which the second revision's memory had needed.
- In agreement at tt a comparator whose code is 0 keeps its centre search and its timing, so the
  tt deck took 9 conversions against 20. The converter's search aims each input off
  by the last miss, which ended the search that had held on one input.

The arithmetic for a sample, at 12 s a conversion and 40 s a deck: a comparator whose decision lies
near its edge-time zero needs a first conversion, three probes and two for the step at tt, and a
first conversion, three probes and two timed conversions at the corner, 13 conversions and two
decks or 236 s. That is 4 CPU minutes a sample, 2 hours for the row's 30, and 6 minutes a sample
with the extracted slice. The first cut's decisions lie up to 2.2 mV from their zeros at tt and up
to 5.9 mV at slow_cold, so its slowest comparator needs four to six more probes at slow_cold, which
is where the 24 to 26 conversions of a sample go. Only a comparator whose zero lies near its trip point
brings the sample near 3 minutes. With the extracted slice the two decks' reading and operating
points alone take about 2 of the 3 minutes, so the budget then needs a cheaper operating point or
both corners in one process, and not fewer conversions.

For agreement: the run at tt took 9 conversions in the comparator deck and 71 periods in the
converter, 22 for the sampler (one from the operating point, five levels after three held periods
each, and the memory conversion) and 49 for the search, about 3.3 a transition. At 12 s a period
and 40 s a deck that is 17 CPU minutes, and it took 19 on the loaded machine. The other corners add
a tt deck of about 10 conversions, so a corner comes to about 20 minutes, at the budget. With the
extracted slice a corner takes about 30 minutes, over it; the converter's search is then the place
to cut, by a bracket wider than 2 mV or by three sampler levels in place of five (8 periods
fewer), and each cut must be shown to leave error_lsb where it was. The converter's bracket of 2 mV, judged at its far end, already takes up to 0.12 of the 0.25 LSB.

## Open points

- Both benches simulate the schematic slice, which they include themselves, and list only the leaf
  blocks. The extracted slice has about three times the devices.
- The trim is modelled as linear in the code. Only the trip point at the applied code is exact.
- The transistor converter is read through its held node, so the agreement figure assumes that a
  comparator's decision depends on the held node's mean over the window above.
- A transition left wider than 2 mV is judged at the far end of its bracket and printed as
  bracket_max_mv.
- The step read after a code change still carries about a third of the first conversion's error
  from the comparator's memory, up to 1 mV on a change of seven codes, or 0.15 mV a step.
- agreement ran at tt only, and the planted fault has not been rerun on the third comparator.
