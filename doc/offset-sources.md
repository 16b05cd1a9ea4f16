# Offset sources of the comparator

The comparator's offset at trim code 0 is the trip point that the offset bench finds by bisection,
with the tail current from outskew_bias, at 1.62 V (row offset_sigma, at most 5 mV). The last whole
run gave about 5.0 mV at tt, 6.5 mV at slow_cold and 4.6 mV at fast_hot over 30 samples. We split
the variance of that offset among groups of devices to find which of them set it. All figures below
are schematic.

## Method

In the kit's nfet_01v8, nfet_01v8_lvt and pfet_01v8 subcircuits the threshold shift of a sample is
sw_mm_vth0 times mismatch_factor, MC_MM_SWITCH and AGAUSS(0,1,1), over sqrt(l*w*mult). The
parameter mult appears nowhere else in these three subcircuits, and the oxide-thickness mismatch
term is commented out, so the threshold is the only mismatch that these devices draw. Adding
mult=10000 to an instance therefore divides its threshold mismatch by 100 and leaves the device
electrically as it was. No instance was added or removed, so every device keeps its own random draw
in every variant.

We checked this on the whole comparator before relying on it:

- Without mismatch (tt, `--samples 0`, 1.8 V) the trip point was -1.2109 mV both on the netlists as
  they are and with mult=10000 on all 142 transistors of the comparator, inverters, arbiter and bias.
- With mismatch the figures moved. Sample 2 at tt, for example, reads -0.20 mV with every device
  drawing and -3.48 mV with only the input pair drawing.
- With mult=10000 everywhere the trip point at tt and 1.62 V was -1.0547 mV (`--samples 0`). The
  sum of each group's shift from this value predicts the full sample to 0.32 mV rms over the ten
  samples at tt (largest error 0.70 mV), so the groups add as independent terms.

The bench's clock buffer and load flip-flop are kit cells and kept their mismatch in every run. The
bias's sense resistor also kept its mismatch, but it carries no DC current.

For each group we kept the mismatch of that group alone and suppressed every other one. The variant
netlists were written by a short script outside the product netlists and are not kept. Each ran
through a scratch configuration that lists them as the cells' schematics, two runs at a time:

    signoff sim signoff/scratch_offset.toml offset -D group=GROUP --corner tt --samples 10 -j 1

Each run used the row's own fixed seeds, so sample n draws the same numbers in every variant. The
bisection resolves the trip point to 0.08 mV, which sets a floor near 0.1 mV on the smallest sigmas.

## Groups

| Group | Instances | Devices |
|---|---|---|
| Input pair | xpairin, xpairref | nfet_01v8_lvt 5.4/0.6 |
| Drain and precharge switches | xswin, xswref, xprein, xpreref | nfet 1/0.15, pfet 0.84/0.15 |
| Threshold inverter core | xnin, xncas, xpin in both inverters | lvt pull-down 2/2, cascode nfet 0.84/0.15, pfet input 0.84/0.15 |
| Arbiter block | input buffers, NAND latch, isolation, hold latch, output buffer | 34 devices |
| Pull-up limit | six fixed units, trim legs and switches in both inverters, centre units, pbias reference, diode and decoupling | 0.42/2 units, 0.42/0.15 switches |
| Bias | every transistor of outskew_bias | replica, loads, output stage, start-up, decoupling |
| Rest of the comparator | tail, kick neutralisation, trim complement inverters | 13 devices |

The inverter core and the arbiter block were each run as one group, so the split between their
devices is not measured.

## Results at tt

Ten samples, tt, 1.62 V. The full run has every device drawing. The share is the group's variance
over that of the full run.

| Group | Run (-D group=) | Sigma (mV) | Variance (mV2) | Share |
|---|---|---|---|---|
| Full run | all | 3.86 | 14.89 | 100% |
| Input pair | pair | 3.92 | 15.40 | 103% |
| Threshold inverter core | inverter | 1.37 | 1.89 | 13% |
| Drain and precharge switches | switch | 1.31 | 1.72 | 12% |
| Arbiter block | arbcell | 0.85 | 0.72 | 5% |
| Pull-up limit | limit | 0.21 | 0.05 | 0.3% |
| Bias | bias | 0.14 | 0.02 | 0.1% |
| Rest of the comparator | rest | 0.12 | 0.01 | 0.1% |
| Sum of the groups | | 4.45 | 19.81 | 133% |

The shares add up to 133% of the full run's variance, although the samples themselves add to within
0.32 mV rms. Over ten samples the groups' shifts are not independent in practice. Here the pair's shift
happens to oppose those of the switches and the inverters in several samples (samples 2, 5 and 9),
so the full run's variance is smaller than the sum. The sum of the group variances, 4.45 mV, is the
better estimate of the comparator's sigma, and it agrees with the 5.0 mV of the 30-sample run.

Samples 4 and 8 are large in every earlier variant because three groups push them the same way. From
the -1.05 mV nominal, sample 4 takes -4.5 mV from the pair, -1.8 mV from the inverter core and
-0.9 mV from the switches, and sample 8 takes -3.8, -2.8 and +0.2 mV.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| all (mV) | 1.52 | -0.20 | -1.99 | -7.38 | -3.24 | 3.01 | 0.90 | -5.66 | 5.20 | -0.04 |
| pair (mV) | 1.05 | -3.48 | -4.26 | -5.59 | 0.66 | 4.34 | -0.82 | -4.88 | 6.05 | 0.27 |
| inverter (mV) | -0.98 | -1.68 | -0.12 | -2.85 | -2.54 | -1.05 | 0.74 | -3.87 | -2.54 | -2.07 |
| switch (mV) | -0.90 | 1.45 | 1.05 | -1.91 | -2.85 | -1.60 | -0.66 | -0.82 | -0.66 | -1.76 |
| arbcell (mV) | -1.05 | 0.12 | -1.68 | -0.35 | -1.99 | -1.45 | -1.05 | 0.66 | -0.59 | -0.04 |

## Results at slow_cold

We repeated the four largest groups at slow_cold on the first five samples with the same command
and `--corner slow_cold --samples 5`. The tt sigmas are those of the same five samples in the runs above.
Without mismatch the trip point at slow_cold and 1.62 V is -0.43 mV.

| Group | Run (-D group=) | Sigma at tt (mV) | Sigma at slow_cold (mV) | Variance at slow_cold (mV2) | Share at slow_cold |
|---|---|---|---|---|---|
| Full run | all | 3.38 | 4.85 | 23.53 | 100% |
| Input pair | pair | 3.00 | 2.96 | 8.78 | 37% |
| Threshold inverter core | inverter | 1.12 | 2.82 | 7.95 | 34% |
| Drain and precharge switches | switch | 1.86 | 2.39 | 5.70 | 24% |
| Arbiter block | arbcell | 0.88 | 1.94 | 3.77 | 16% |
| Sum of the four | | | 5.12 | 26.20 | 111% |

The sum of the four groups' shifts from the nominal predicts the five full samples to 0.61 mV rms, a
residual that also holds the three small groups not run at slow_cold. Sample 4 reads -9.10 mV
because the pair, the inverter core and the switches all push it down, by 4.5, 4.5 and 1.3 mV.

The pair's part does not change with the corner, since its threshold shift refers to the input
directly. The inverter core and the arbiter block more than double, and the switches grow by about
a third. At slow_cold the devices after the pair set as much of the offset as the pair itself. The
five-sample sigmas scatter by about 35%, so these shares are coarse.

## Dominant devices

The input pair sets most of the offset. It is an lvt pair, and the kit's threshold mismatch for
nfet_01v8_lvt is 5.456 mV um, against the 3.356 mV um of nfet_01v8 on which the pair's 3 um2 a
device was sized. At 5.4/0.6 each device has 3.03 mV, so the pair has 4.29 mV, not the 2.6 mV of
the offset budget. The measured 3.92 mV over ten samples is within the scatter of that figure.

The threshold inverter core and the drain and precharge switches come next, at 1.3 to 1.4 mV each at
tt. Together with the arbiter block they give 2.1 mV at tt, under the 2.5 mV that the budget leaves
for everything but the pair, but at slow_cold the same three groups give about 4.1 mV. Most of their
devices are at the minimum length of 0.15 um, where a threshold sigma of 16 to 24 mV a device is
normal (the pfet 0.84/0.15 input and precharge devices, the nfet 0.84/0.15 cascode and the nfet
1/0.15 drain switches). The lvt pull-down (2/2) has 2.7 mV. Which of these sets the inverter core's
part was not separated. The limit units, which the third offset sigma attempt lengthened, the bias,
the tail, the kick neutralisation and the trim complement inverters contribute nothing that this
bench resolves.

## Sizing

The limit can only be met with margin if both the pair and the devices after it shrink their parts.
The budget in Outskew architecture, Budgets (Offset paragraph), is 3.0 mV for the pair and
2.5 mV for the rest, 3.9 mV in all, which leaves room for the 13% scatter of a 30-sample estimate.
The figures below are analysis from the kit's mismatch expression and the runs above, not runs of
a resized comparator.

- Input pair. With the lvt coefficient, 3.0 mV for the pair needs 6.6 um2 a device, about twice
  today's. At the same W/L of 9, which holds the current at the I/gm of 80 mV, that is about
  7.7/0.86. The bias's replica devices are copies of the pair's device and must follow. The pair's
  gate charge doubles with its area, so the kick on the ladder (kickback_peak was 3.07 mV at tt
  against its 4 mV limit in the last whole run) will rise unless the neutralisation dummies are
  scaled with the pair. The kick and decision rows must be run again after such a change.
- Devices after the pair. At slow_cold the inverter core, the switches and the arbiter block give
  about 4.1 mV. To bring them to 2.5 mV their variance must fall to about 0.36 of today's, which
  means roughly three times the gate area in the devices that carry it. The next step is to split
  the inverter core (pull-down, cascode and pfet input) and the switches (drain switches and
  precharge devices) into single-device groups at slow_cold, and lengthen only those that matter,
  because a longer switch or cascode also slows the sense nodes and the decision.

Without a change to the pair, the rest would have to fall to about 2.6 mV at every corner just to
reach 5.0 mV, with no margin for the scatter. Enlarging the devices after the pair alone is
therefore not enough.

fast_hot was not run here. The architecture budgets the offset at fast_hot, where the loads,
inverters and latch refer to the input most strongly, and the split there is not known.
