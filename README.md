# Outskew

Outskew is a 4-bit windowed flash ADC IP on SKY130 for the digital voltage loop of a buck controller.
It samples the feedback node at 100 MS/s and compares it with fifteen taps of a res_high_po ladder
from 0.772 to 1.028 V, so it resolves plus or minus 128 mV about the 0.9 V target in 16 mV steps. It
runs from 1.62 to 1.98 V and from -40 to 125 C. Each comparator is a time-domain comparator: a
dynamic sense stage turns the input difference into a difference in discharge time, two threshold
inverters whose switching points a 4-bit offset trim shifts in opposite directions pick up the
falling edges, and an SR latch working as an arbiter passes the first edge. A hold latch keeps each
decision until the next one.

```
 vin --1k-- [sampler] --vhold--+-------+-- ... --+
                               |       |         |
 refp --+                   [slice15] [slice8] [slice1] --> d15 ... d1 --> encoder (not built yet)
        R  tap15 ... tap8 (0.900 V) ... tap1      R
 refn --+-------------------------------------------+
 clk --> [clockgen] --> phi, phib (sampler), clkc (comparators)
```

## Results

<!-- results: written by doc/results_table.py from the run named below -->
<!-- end of results -->

## Blocks

| Block | File | Ports |
|---|---|---|
| outskew_sampler | netlist/outskew_sampler.spice | vin vhold phi phib vdd vss |
| outskew_clockgen | netlist/outskew_clockgen.spice | clk phi phib clkc vdd vss |
| outskew_trim_inverter | netlist/outskew_trim_inverter.spice | in out trim0 trim1 trim2 trim3 vdd vss |
| outskew_comparator | netlist/outskew_comparator.spice | vin vref clkc trim0 trim1 trim2 trim3 dout vdd vss |
| outskew_slice | netlist/outskew_slice.spice | vin tap_lo tap_hi clkc trim0 trim1 trim2 trim3 dout vdd vss |
| outskew_adc | netlist/outskew_adc.spice | vin refp refn clk trim1_0 ... trim15_3 d1 ... d15 vdd vss |

The trim code of each comparator is two's complement on trimk_3 (sign) to trimk_0, from -8 to +7,
and 0 is the centre code. A positive code raises the trip point. dk is high when the sample is above
tap k.

## Tools and set-up

The project needs ngspice, the SKY130 kit (sky130A under $PDK_ROOT, with sky130_fd_pr and
sky130_fd_sc_hd), Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on
these machines. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means every
failure is on signoff/pending, which CI prints.

Two commands do all the set-up and running on a fresh machine:

- `make ramp` runs the converter's ramp at typical and prints its figures; the codes of every
  conversion are in build/signoff/outskew.sim.ramp/spec/ramp/tt/post.log.
- `make test` runs `.ci/run`, which installs pytest and NumPy and runs the test command
  `python3 -m pytest -q tests && signoff run signoff/outskew.toml`, then prints signoff/pending
  and its own wall time.

`make sim BENCH=trim CORNER=slow_cold` runs one bench at one corner while designing.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a file |
| bench/ | ngspice decks and the ramp's post script |
| signoff/ | configuration, the copied limits (outskew.limits.toml, never edited here) and the pending list |
| tests/ | pytest tests of the project's own measurements; cases/ holds the inputs they use |
| doc/ | design review table, design failure notes, attempt records, results-table generator |
