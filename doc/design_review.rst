Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. Each finding below is a failing case they could show, with the fix
taken into the plan and the bench or run that covers it. R1 to R10 come from that review. S1 and S2
come from a second reading of the plan, and were checked here by simulation where the part exists.
Both held: the ramp at tt showed the held node kicked by about 20 mV as clkc rises, and the first
power figure had no encoder in it. R11 to R15 come from a review of the revised plan after the first
cut, and L1 to L4 from schematic runs of the first cut's netlists. Their fixes are built into the
revised comparator (tailed pair, outskew_bias, arbiter block) with a threshold inverter whose pull-up
current is limited by a mirror of the tail current (doc/attempts/trim-7.md). That inverter takes a
pbias port in place of the ratioed legs' direct supply, a change to the plan's port list of
outskew_trim_inverter that R16 records. L5 to L9 come from the second revision's runs and N1 to N5
from the review of the third revision's plan; the third comparator (cascoded pair with clamps and a
timed turn-off, capacitor-ratio threshold blocks) carries their fixes, and R17 records the two ports
it adds to the plan's list.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Both sense nodes fall in evaluation and rise in precharge, so a plain SR latch returns to 1,1 at
       every precharge and each dk is lost about 0.2 ns after clk rises, the edge on which the encoder
       registers it.
     - high
     - The SR latch works as an arbiter, and a hold latch behind it keeps dk until the next decision.
     - ramp bench: dk read 0.25 ns before and after each clk rise (capture_errors) at every corner, and
       dk held through 50 ns of clk stopped high and 50 ns stopped low (stop_errors). The encoder's
       input delays will come from the decision bench.
   * - R2
     - At slow_cold and 0.9 V the lvt NMOS of the sampler sits at its threshold, and a regular PMOS
       barely conducts, so a plain transmission gate fails in the middle of the window.
     - high
     - The PMOS is a pfet_01v8_lvt with its well on vdd and carries the middle and top of the window;
       the lvt NMOS carries the bottom.
     - sampler bench: on-resistance at 0.772, 0.900 and 1.028 V at every corner; ramp bench: settled
       error of the full-window step.
   * - R3
     - A threshold shift tuned for 2.3 mV at tt refers to the input as about 1 mV at slow_cold and over
       4 mV at fast_hot, outside the 2.0 to 2.5 mV step window.
     - high
     - Complementary ratioed legs make the shift a fixed fraction of vdd minus the switching point; the
       trim bench runs at all three corners from the first cut.
     - trim bench rows at every corner; linearity_yield once the model exists.
   * - R4
     - Comparator 1 works at 0.788 V, where the pair has about half its overdrive at 0.9 V, so its
       discharge can outlast the 5 ns evaluation at slow_cold and code 0 goes missing.
     - high
     - The sense stage is sized on tap 1 at slow_cold.
     - decision bench on taps 1, 8 and 15; ramp bench at slow_cold.
   * - R5
     - A pair sized for the offset budget kicks 3 to 8 fC per gate per edge; every tap is kicked at once,
       so the ladder recovers with its slowest mode, and the first plan's 250 Ohm segments and 0.5 pF
       missed both kickback limits.
     - high
     - 32 Ohm segments, 2 pF of MOS decoupling a tap, reference driven through 2 Ohm.
     - kickback bench at every corner, input at both window ends.
   * - R6
     - The held input takes the kick of all fifteen comparators, which with 1.35 pF moved it by 64 mV,
       a converter offset no trim range can absorb.
     - high
     - Hold capacitor of 1 to 2 pF, neutralisation of the comparator kick, converter offset budgeted at
       8 mV at every corner, sampler gain, offset and memory carried by the model.
     - ramp bench: offset of transition 8 from 0.9 V and the transition_offset row (see S1);
       model_agreement once the model exists.
   * - R7
     - Loads, inverters and latch refer to the input most strongly at fast_hot and 1.62 V, and a
       30-sample sigma scatters by 13 %.
     - medium
     - Offset budget of 4.0 mV at fast_hot and 1.62 V, the pair 3.0 mV of it, sized from the kit's whole
       mismatch expression. The lvt pair was sized with the regular nfet's coefficient and gives about
       4.3 mV (doc/failures/pair-sized-with-regular-nfet-mismatch.md); not met yet.
     - offset_sigma at all three corners, 30 samples at 1.62 V; the split by device group in
       doc/offset-sources.md.
   * - R8
     - With loads the converter is about 1,340 devices, so the ramp takes about 21 minutes a corner.
     - medium
     - 2 mV ramp steps, kit-inverter loads on dk, one conversion timed in the first cut, agreement by
       bisection.
     - CI prints its wall time; the README records one conversion's CPU time.
   * - R9
     - The nearest-integer trim rule gives +8 for an offset below -17.3 mV, which four bits read as -8.
     - medium
     - Clamp the search to -8 and +7.
     - tests/test_trim.py: known codes, and offsets of 17.6 and 40 mV either way, which clamp to +7
       and -8. The linearity and agreement benches take their codes from that search.
   * - R10
     - With 1 pF and a 1 kOhm source about a tenth of the previous sample remains at slow_cold.
     - medium
     - The model carries the sampler's memory.
     - agreement bench: gain, offset and memory of the sampler from settled conversions and one step
       of the transistor converter at each corner, carried by the model (sampler_memory). The
       linearity bench runs the model with an ideal sampler, because end-point DNL and INL of settled
       transitions do not depend on a linear sampler.
   * - R11
     - A ratioed inverter trim moves the switching point by a fixed step in the log of the strength
       ratio, which scales with vdd minus both thresholds, so a 2.3 mV step at tt becomes about 1 mV at
       slow_cold and 3.6 mV at fast_hot even with I/gm held.
     - high
     - Tried in attempts 5 and 6 with complementary ratioed legs, then replaced by a pull-up limit
       that follows the tail current (attempt 7); the lock of the step to the ladder stays in the plan.
       The steps still follow the tap and the corner, and the trim step rows stay open.
     - trim_inverter bench (switching point at every code and corner), trim bench on taps 1, 8 and
       15 at every corner, doc/attempts/trim-5.md onwards.
   * - R12
     - An overdrive servo does not hold I/gm: on tap 1 at slow_cold the pair is in moderate inversion,
       where I/gm moves by about 20 % from -40 to 125 C.
     - high
     - outskew_bias servoes I/gm itself: a replica pair across refn and tap 4 whose drain currents a
       loop holds at 20 to 9, a ratio of load units. Across one LSB the replica's own offset moved the
       tail current over a factor of hundreds in a mismatch run (doc/failures/bias-replica-mismatch.md).
     - bias bench: replica current ratio and I/gm, and the loop's phase margin (bias_phase_margin) at
       every corner.
   * - R13
     - With I/gm held the tail current follows mobility, so fast_hot and not slow_cold is the slowest
       corner for the decision.
     - high
     - The pair's W/L is sized between the decision at fast_hot and the time gain at slow_cold (9,
       with 5.4/0.6 and an 8/0.25 tail; 3.32 ns at fast_hot on the schematic slice).
     - decision bench at every corner and the decision_every_corner row, beside the locked
       decision_1mv at slow_cold.
   * - R14
     - When clkc rises every tail leaves triode at once and takes gate charge from vbias, so a bare
       line would jump by about half the tail's overdrive.
     - high
     - Short tails and decoupling on vbias sized from their gate charge (8/0.25 and 27 pF).
     - bias bench with fifteen clocked slices: kick on vbias (bias_kick) and its settled error.
   * - R15
     - After power-up vbias charges its decoupling from the bias current while the hold latches keep
       their power-up states.
     - medium
     - A start-up injector in outskew_bias, and a ready output on outskew_encoder that rises 102 clk
       cycles after rst_n is released, which covers the bias_startup limit of 1000 ns and the
       encoder's two registers.
     - bias bench: start-up from a 1 us vdd ramp with the clock running (bias_startup, and extracted
       in the bias's configuration, R18); logic and
       reset benches: ready low through the count, high after it, cleared by reset (logic_bench,
       logic_reset).
   * - R16
     - A ratioed threshold inverter with the step window's resolution needs about seventy minimum units
       on each sense node, which drew 102 uW of crowbar current a comparator and put 50 fF on each
       sense node, so the converter took 2.79 mW against the 1.2 mW power row.
     - high
     - The inverter limits its pull-up current with 0.42/2 units mirrored from the tail current, through
       a pbias line made in each comparator from vbias. Its ports become in, out, trim0 to trim3, pbias,
       vdd and vss. The rising output edge is now set by the limit, about 10 uA, which the extracted
       slice's wiring slows (doc/attempts/trim-7.md).
     - power bench at tt (power row); decision bench at every corner on the extracted slice
       (decision_every_corner).
   * - S1
     - Fifteen comparator kicks into a 1 to 2 pF hold capacitor move vhold by tens of mV while each tap
       moves by about 3 mV. The ramp rows count only missing codes and reversals, so a converter centred
       far from 0.9 V would still pass them.
     - high
     - Kick neutralisation in the comparator, and a row of our own that holds every transition of the
       ramp within 8 mV of its tap at every corner.
     - transition_offset row on the ramp bench. The first cut misses it (9 to 11 mV at the top of the
       window) and it stands on the pending list.
   * - S2
     - The power and ramp benches run the converter without the encoder, so the power row misses the
       encoder's 0.10 mW and the capture of dk by clk is never simulated.
     - medium
     - The encoder's synthesised netlist, as kit-cell transistors on the same vdd, goes into the power
       and ramp benches, and the ramp reads its codes from code[3:0].
     - The power bench carries the routed encoder as kit-cell transistors on vdd, as OpenROAD writes
       it. The ramp runs the encoder's RTL in Icarus behind bridges at vdd/2 at every corner and takes
       its figures from code[3:0], and the encoder_in_loop row holds every code to the dk that clk
       captured.
   * - L1
     - The trim bench ran on tap 8 alone. On tap 1 the positive span fell below 15 mV at slow_cold, and on
       tap 15 the step reached 17 mV, because the untailed pair's overdrive follows the tap.
     - high
     - Tailed pair with the I/gm loop; trim bench on three taps.
     - trim bench on taps 1, 8 and 15, worst of the three for each figure, per-tap figures printed beside.
   * - L2
     - 0.5 ns edges from starved inverters and NAND stack nodes that kept the last decision gave the
       arbiter a preference of 7 to 15 ps against 2.3 ps/mV, so comparators near the top of the window
       flipped with their own history.
     - high
     - An arbiter block that sharpens its inputs to about 40 ps and returns every stack node to vss in
       precharge, and a hold latch reached through two inverters a side. The threshold inverters' own
       rising edges are slow again, set by the pull-up limit, so the block's input buffers carry the
       sharpening.
     - arbiter bench: arbiter_preference and arbiter_memory rows (at most 0.5 ps at every corner) and
       a hold check through 50 ns of stopped clock either way; ramp at every corner, at reltol 1e-4,
       since at the default the integration error alone made reversals (doc/attempts/conversion-5.md).
       The first cut's arbiter and hold latch read 0.72 ps of memory on the same bench at tt
       (schematic), against 0.01 ps for the new block.
   * - L3
     - The held node was kicked up as clkc rose and then fell 13 mV by 2 ns and 30 mV by 3 ns at tt as
       the drains discharged, so late decisions saw another input.
     - high
     - With the tailed pair the sense nodes of a comparator near its tap cross half the supply by
       1.2 ns at tt, before the far comparators' stacks collapse, and larger neutralisation dummies
       (2.0/0.9) cancel the step at clkc.
     - held bench: movement of the converter's held node until both threshold edges of the comparator
       nearest its tap, on taps 1 and 8 (held_drift).
   * - L4
     - The comparators' kick charge returns through the sampler as a mean input current from the feedback
       node, which no figure gave.
     - medium
     - The ramp prints the mean current drawn from vin over the window.
     - ramp bench: input_current_ua at every corner; the datasheet gives it.
   * - L5
     - Both sense nodes of every comparator fell to ground with their drains, so the held node fell 38
       to 47 mV below its sample and stayed there while the comparators integrated.
     - high
     - Cascode on vcas between each pair drain and its sense node, and a clamp on each sense node (an
       lvt follower on vcas) that takes the tail current once the node is well past its switching
       point, until stop opens the pair's switches.
     - held bench at every corner, inputs 1 mV about taps 1 and 8 with the other comparators
       overdriven, window from 0.5 ns after clkc rises to 0.5 ns after the later threshold edge
       (held_drift); model_agreement.
   * - L6
     - The sense nodes stepped 0.35 V down as clkc rose, sharing charge with drains that the pair had
       pulled down in precharge.
     - medium
     - Switches between each pair drain and its cascode and between the pair and its tail, both on en,
       so in precharge the pair's drains and source float together near their working level and the
       drains are joined. The sense nodes are released about 0.3 ns after en rises, so the charge that
       the drains take as the pair leaves triode comes from vdd. Capacitors from each gate and from
       vbias to enb return the charge that the pair and the tail give up at both edges of en.
     - held and kickback benches; bias bench (bias_kick).
   * - L7
     - The trip point moved with the decisions before it, by up to 11.6 mV at tt, which benches that
       started every probe from an operating point hid.
     - high
     - Nothing of a conversion is left for the next: the clamps, the timed turn-off, the joined pair
       drains, the reset of X and a memoryless arbiter.
     - memory bench, taps 1 and 15, trip point after a conversion at each end of the window, in one
       transient at every corner (memory row, 0.25 mV); trim and offset benches in one transient,
       and the trim bench's fresh_op_difference_mv beside a bisection from an operating point.
   * - L8
     - The time gain fell to 2.2 ps/mV on tap 15 at slow_cold, where the pair left saturation as the
       sense nodes fell to the switching point.
     - high
     - Cascoded drains held at vcas, and a switching point a fixed depth below vdd set by X's reset.
     - decision bench: time gain on taps 1, 8 and 15 at every corner (time_gain row, at least
       5 ps/mV, and time_gain_spread, within 15% of the mean), and tap 15's pair drain-source
       voltage printed beside.
   * - L9
     - The current-limited pull-up made the trim a slewing delay, 1/N in the code and proportional to
       the unit current, so the end steps reached 21 to 46 mV.
     - high
     - outskew_threshold moves the switching point by a ratio of MIM unit cells.
     - trim bench on taps 1, 8 and 15 at every corner.
   * - N1
     - With X reset to vdd and a below 1, the sense node must fall below V_M before X reaches it, below
       the level that tap 15's cascode needs at slow_cold.
     - high
     - X is reset to vreset, a replica inverter's switching point plus a fraction of the rest of the
       supply, and the inverter's pull-up is clocked.
     - decision and memory benches at slow_cold on tap 15; trim bench.
   * - N2
     - Three terms of 3% each add to more than the step window, and tap 1 leaves the tail about 80 mV
       at slow_cold.
     - high
     - Step centred at 2.32 mV; a 64/0.5 tail near weak inversion; the loop's replica across refn and
       tap 4, near tap 1's common mode.
     - trim bench, worst of three taps at every corner; decision bench's time gain per tap.
   * - N3
     - A trim unit on X also loads the sense node, so the step has a second term as large as the first.
     - high
     - Both terms sized together from unit cells.
     - trim bench.
   * - N4
     - A small MIM cell moves against a large plate by +7.8% and -14% over the corners, and a sense
       node of 130 fF and a clamp conducting for most of the period would take over 1.5 mW.
     - high
     - Every capacitor in the step's ratios is built from one unit, two 1 by 1 um cells in series; the
       clamp conducts only until stop, a delay from a current mirrored from vbias.
     - power bench at tt; trim bench at every corner.
   * - N5
     - The plan's CPU budget assumed 10 s a conversion against 22 to 26 s at reltol 1e-4 and about 50 s
       with extracted slices.
     - medium
     - The ramp runs at the default tolerance in quarter-LSB steps, and the trip-point benches run in
       one transient.
     - CI prints its wall time; README lists each bench's CPU minutes.
   * - R17
     - The plan's ports leave no way to balance the two threshold blocks at code 0 (8 units on the vin
       side against 7 on the vref side, a half step of offset) or to make stop follow the tail current
       in the clock generator.
     - medium
     - outskew_threshold gains a centre pin (one more unit, on at the vref side and off at the vin
       side), and outskew_clockgen gains vbias, from which stop's delay is mirrored.
     - trim bench (code 0 centred); decision bench prints stop's margin after the latest decision at
       every corner.
   * - R18
     - Ramp-coupled charge on the drawn bias's nbias held its lvt start-up detector on; at slow_cold
       vbias had not settled 1.2 us after the ramp.
     - high
     - nbias routed between vss tracks, away from start and dlo.
     - bias_startup bench, extracted: start-up and slice 8's decisions after ready, in steps of at
       most 20 ps, since a longer step settles the arbiter's 50 ps race either way.
