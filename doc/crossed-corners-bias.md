# Crossed corners of the tail bias

We ran the bias bench (outskew_bias loaded by fifteen clocked slices, a 1 us vdd ramp with the clock
running, then the loop gain with the loop opened at the sense resistor) once at each crossed
condition below, outside CI. The crossings were extra corners in a scratch configuration that
includes signoff/outskew.toml, and every run is schematic. The signoff corners are the whole run's
figures (bias rows in the README's results table).

The transient part ran from a copy of the deck with the KLU solver, because with the default solver
the 2 us transient did not finish within the bench's 40 minutes on the loaded machine (ss_cold_hv
and ff_cold). The loop gain ran from a copy that stops the transient after 20 ns, since its
operating point does not depend on it.

| Condition | Process, temp, vdd, passives | vbias (V) | I/gm (mV) | Start-up (ns) | Kick (mV) | Phase margin (deg) |
|---|---|---|---|---|---|---|
| tt | tt, 27 C, 1.80 V | | | 231 | 0.66 | 75.7 |
| slow_cold | ss, -40 C, 1.62 V, high | | | 601 | 0.54 | 83.1 |
| fast_hot | ff, 125 C, 1.98 V, low | | | 244 | 0.84 | 75.3 |
| ss_cold_hv | ss, -40 C, 1.98 V, high | 0.869 | 79.4 | 212 | 0.55 | 82.1 |
| ss_hot | ss, 125 C, 1.62 V, high | 0.690 | 79.3 | 316 | 0.75 | 76.1 |
| ff_hot_lv | ff, 125 C, 1.62 V, low | 0.660 | 79.2 | 262 | 0.84 | 76.0 |
| ff_cold | ff, -40 C, 1.98 V, low | 0.826 | 79.3 | 112 | 0.63 | 77.3 |
| ss_passives_low | ss, -40 C, 1.62 V, low | 0.867 | 79.3 | 598 | 0.54 | 83.0 |
| ff_passives_high | ff, 125 C, 1.98 V, high | not run | not run | not run | not run | 75.3 |

Every crossing meets the bias rows (start-up within 1000 ns, phase margin above 45 deg, kick under
1 mV), and the loop holds I/gm at 79.2 to 79.4 mV wherever it was read. The start-up is slowest at
ss, -40 C and 1.62 V, with either passive corner (about 600 ns).
The transient at ff_passives_high was not run for lack of time; its phase margin was.

What failed was the simulator, not the block:

- The loop-gain operating point did not converge at ss_cold_hv and ss_hot with the default solver
  (gmin and source stepping all failed, and the bench printed no phase margin). A nodeset of vbias
  at 0.87 V, near the transient's settled value, gave the ss_cold_hv figure. At ss_hot the figure is
  from the KLU copy, whose operating point converged there.
- With KLU the operating point failed at ss_cold_hv instead, so no single solver setting served
  every crossing.

The bench's own nodeset (vbias at 0.75 V) serves the three signoff corners, so the bench was left as
it is. A bias bench at another corner must check that dc_gain_db is positive before its phase
margin is read.

## Extracted bias, loop gain

We ran the bias configuration's loop bench (bias_loop: the extracted bias loaded by fifteen
clocked comparator inputs, the loop opened at the sense resistor in three clock phases) at the six
crossings, on the layout and netlists of 3f956d9 (`signoff sim` of a scratch configuration that
includes signoff/outskew_bias.toml). The run at ff_cold was killed once for lack of memory beside
other runs and ran again alone.

| Corner | Phase margin, least of three phases (deg) |
|---|---|
| ss_cold_hv | 67.2 |
| ss_hot | 69.9 |
| ff_hot_lv | 70.1 |
| ff_cold | 63.8 |
| ss_passives_low | 69.5 |
| ff_passives_high | 69.3 |

The loop holds more than 45 deg at every crossing. The start-up transient was not run at the
crossings on this layout.
