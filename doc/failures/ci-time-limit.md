# CI over its two-hour limit

CI stopped `.ci/run` after 7,200 s, before `signoff run signoff/outskew.toml` had finished. The run
before it, without the model benches and with the ramp at the default reltol, had taken 104 minutes.
Three additions brought the converter's configuration to about 1,100 CPU minutes on 8 cores:

| Part | CPU minutes, before | Why |
|---|---|---|
| linearity, 30 samples | about 275 | two fifteen-slice decks a sample, 33 conversions |
| agreement and its circuit fault | about 150 | the fault reruns the row at all three corners |
| ramp, 3 corners | about 220 | reltol 1e-4, about 22 s a conversion |
| trim, 3 corners | about 180 | 208 probes a corner, each with gmin stepping that fails first |
| offset, 90 samples | about 165 | 12 probes a sample, each with gmin stepping that fails first |

We cut the work without changing a figure's meaning:

- The trim, offset and decision benches go to source stepping at once and use KLU. A trim probe
  then took less than half its CPU time at tt, with the same trip points.
- The trim bench halves its window 11 times, not 13, and the offset bench 10 times, not 12. Their
  trip points are still known to 0.05 mV and 0.04 mV.
- The linearity bench no longer searches the second code at slow_cold. At the codes applied, the
  model's transitions are the trip points measured there whatever the step, and two samples gave
  the same DNL and INL with and without that search, at 368 s against 438 s a sample.
- The arbiter bench reads its hold check from a run with steps of up to 20 ps. The races keep their
  2 ps steps.
- The bias bench uses KLU. Its figures were the same at all three corners (start-up 231, 601 and
  244 ns, phase margin 75.7, 83.1 and 75.3 deg) and a corner took 11 to 15 minutes on the loaded
  machine against about 25 in the
  whole run. At the crossed corners the loop-gain operating point had failed with KLU at ss, -40 C
  and 1.98 V (doc/crossed-corners-bias.md), which is not a corner of this configuration.
- The agreement bench leaves out the same second-code search at each corner, for the same reason,
  and settles the sampler for 3 periods with clk held high in place of 5, which still leaves under
  1e-4 of a step with the 3.2 ns track time constant.
- The circuit fault on the bottom ladder segment runs with `--release` only, and stays on the
  pending list, because its row fails without it.

A standalone ngspice run of a fifteen-slice deck spent 107 s expanding the netlist, against 8 s
under signoff, because signoff's start-up file selects the hsa compatibility mode
(doc/failures/characterisation-setup-time.md). Timing a deck outside signoff must use the same
mode, or the set-up time misleads. Merging the trim inverter's parallel units into one instance
with m and mult had looked like a large saving for that reason and saved nothing under signoff, so
the netlist keeps one instance a unit.

Two cuts were tried and not kept. The ramp at reltol 3e-4 stopped at slow_cold with a time step too
small at 517 ns, on the node between an arbiter's input inverters, so it stays at 1e-4. The trim
bench as one transient, a probe a clock period, took 7.5 minutes at tt against about 25, but its trip
points moved by up to 11.6 mV with the probes before them
(doc/failures/comparator-memory-in-continuous-probes.md), so it keeps an operating point a probe.

A clean-clone `.ci/run` of commit 2a8c3f6 took 129.5 minutes with other
simulations on the machine in its first 15 and last 20 minutes. The spec check took 111 minutes and
the faults 18. Signoff starts the runs in the order of the rows, so the ramps (81 minutes) and the
linearity samples came first, agreement ran from minute 70 to 102, and the bias bench, the last
row with long runs, ended at minute 111 before the faults could start. The bias and agreement
cuts above (KLU, the step search and the settling periods) came after that run, and no whole run
of them was made.
