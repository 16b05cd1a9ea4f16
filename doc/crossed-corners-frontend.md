# Crossed corners: sampler and clock generator

The locked corners pair slow devices with cold and low supply, and fast devices with hot and high
supply. We ran the sampler and clock generator benches once more, outside CI, at the crossings that
the specification's ranges allow. The corners were added in a scratch configuration that includes
signoff/outskew.toml (`signoff sim signoff/scratch_crossed.toml BENCH --corner NAME`), schematic
netlists.

| Corner | Process | vdd (V) | Temp (C) | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 | -40 | high |
| ss_hot | ss | 1.62 | 125 | high |
| ff_hot_low | ff | 1.62 | 125 | low |
| ff_cold | ff | 1.98 | -40 | low |
| ss_passive_low | ss | 1.62 | -40 | low |
| ff_passive_high | ff | 1.98 | 125 | high |

## Sampler

| Corner | ron_max (Ohm) | pedestal at 0.772 / 0.900 / 1.028 V (mV) | step_error (mV) |
|---|---|---|---|
| ss_cold_high | 89.8 | -0.03 / -0.04 / -0.11 | 68.0 |
| ss_hot | 216 | -0.25 / -0.35 / -0.42 | 76.3 |
| ff_hot_low | 139 | -0.36 / -0.42 / -0.45 | 53.6 |
| ff_cold | 49.0 | -0.05 / -0.10 / -0.16 | 49.9 |
| ss_passive_low | 457 | -0.04 / -0.12 / -0.22 | 59.0 |
| ff_passive_high | 70.9 | -0.25 / -0.33 / -0.39 | 70.1 |

The on-resistance stays under the 500 Ohm of sampler_on_resistance at every crossing. Its worst is
ss_passive_low, which is the locked slow_cold corner with low passives, and the passives do not
bear on it (457 Ohm at both). The step error is the sampler's memory after one track phase of a
full-window step (30 % at ss_hot), which the model carries.

## Clock generator

| Corner | non-overlap (ns) | sampler open to clkc (ns) | clkc fall after clk (ns) | power (mW) |
|---|---|---|---|---|
| ss_cold_high | 0.251 | 0.129 | 0.259 | 0.260 |
| ss_hot | 0.375 | 0.183 | 0.366 | 0.190 |
| ff_hot_low | 0.280 | 0.124 | 0.271 | 0.188 |
| ff_cold | 0.180 | 0.081 | 0.189 | 0.243 |
| ss_passive_low | 0.356 | 0.188 | 0.348 | 0.156 |
| ff_passive_high | 0.226 | 0.095 | 0.231 | 0.308 |

The sampler is open before clkc leaves ground at every crossing. The least margin, 81 ps, is at
ff_cold, where the fast devices at high supply make the clkc driver quickest.

Nothing failed in these two blocks.
