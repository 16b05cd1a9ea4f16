# Slice decision time, attempt 6

Row: slice_decision_1mv.

What changed: the slice's floor plan, for less wiring on X, ain, the sense nodes and the precharge
release. We first measured what keeps the extracted slice from deciding at slow_cold and how far
each change of the circuit would take it, on copies of the extracted netlist with groups of devices
widened or removed, and then redrew the slice. The deck holds the decision bench's slice 8 with the
bias and ladder around it and a fixed input 5 mV above tap 8, so every figure below has five times
the row's overdrive. Times are from clkc's rise.

## The decision at slow_cold

The sense node falls until its clamp holds it near 0.66 V, and X follows it by the ratio a, so X
ends its fall at

    X_end = vreset - a (vdd - V_clamp)

The threshold inverter switches at 0.629 V (DC, slow_cold), and its output only crosses mid-rail
within a nanosecond once X is 0.1 V or more below that. The comparator therefore needs
a (vdd - V_clamp) - (vreset - vm) of about 0.1 V at 1.62 V.

| Slice | vreset (V) | X at clkc (V) | a | X_end (V) | ain at mid-rail (ns) |
|---|---|---|---|---|---|
| schematic, single-width devices | 0.975 | 0.976 | 0.53 | 0.474 | 2.23 |
| schematic, drawn fingers | 1.019 | 1.020 | 0.53 | 0.510 | 2.43 |
| extracted | 1.012 | 1.048 | 0.42 | 0.647 | none |

The drawn slice loses the margin three ways:

- X's wiring, about 65 fF (15 fF to vss, 12 to cmid, 9 to fmid, 3.3 to ain, 2.5 to clkc, 1.6 to
  vin, 1.5 each to trim3 and trimb3), takes a from 0.53 to 0.42.
- X is still 36 mV above vreset when clkc rises, because the sense node's precharge comes late and
  kicks X through the coupling capacitor after the reset switch has mostly settled it.
- The reset depth is 0.365 V at slow_cold with the drawn width bins, against 0.325 V before
  (doc/failures/schematic-width-bins.md).

Once X is past the switching point, ain still rises at only 0.28 V/ns, against about 1.3 V/ns on
the schematic: ain carries 19 fF of wiring, 3.2 fF of it to X, which feeds the output's rise back
onto the inverter's input.

The sense node's fall is the other half. It falls at 0.26 V/ns against 0.59 V/ns on the schematic
(190 against about 80 fF), and the precharge lets go 1.41 ns after clkc against 0.55 ns, because
en, end and release carry their wiring.

## Changes tried on the extracted netlist

All at slow_cold, input 5 mV above tap 8. "Reset" doubles the reset switches, "fixed" removes
that many fixed-load units from X on each side, "depth" is the bias's xrvlo in um (110 in the
netlist), "sense" widens the pair, tail, switches, cascodes and clamps by that factor, and "delay"
halves the precharge delay inverter's length and doubles the release driver, the precharge devices
and the enable driver. The changed copies take the bias from its schematic in drawn fingers, with
xrvlo as given, and the first row takes the extracted bias.

| Change | Release (ns) | Sense slope (V/ns) | X at clkc (V) | X lowest (V) | ain at mid-rail (ns) |
|---|---|---|---|---|---|
| none | 1.41 | 0.26 | 1.048 | 0.647 | none |
| reset | 1.41 | 0.26 | 1.027 | 0.634 | none |
| reset, depth 90 | 1.41 | 0.26 | 0.971 | 0.577 | none |
| reset, depth 75 | 1.41 | 0.26 | 0.930 | 0.535 | none |
| reset, fixed 12, depth 90 | 1.41 | 0.27 | 0.970 | 0.544 | none |
| reset, fixed 18, depth 90 | 1.41 | 0.27 | 0.970 | 0.525 | none |
| reset, fixed 12, depth 75 | 1.41 | 0.27 | 0.929 | 0.502 | none |
| reset, fixed 12, sense 2.2, delay, depth 90 | 1.18 | 0.68 | 0.960 | 0.527 | none |
| reset, fixed 12, sense 2.2, delay, depth 75 | 1.18 | 0.68 | 0.915 | 0.480 | 4.37 |
| reset, fixed 18, sense 2.2, delay, depth 90 | 1.18 | 0.69 | 0.960 | 0.509 | 4.60 |
| the same with fixed 12 and the inverter 1.5 times wider | 1.18 | 0.67 | 0.961 | 0.544 | 4.39 |

No change of the circuit alone brings ain within 4 ns of clkc at five times the row's overdrive.
Where X ends 0.15 V below the switching point, ain still takes 2 ns to cross mid-rail, so the
inverter's output node has to lose most of its wiring before the circuit's margins matter.

## Drawing

The X reset gate, the clocked inverter and its clock complement moved out of the threshold rows into
a row pair of their own just under the arrays, beside each side's X bus, so that X's bus ends
there, and ain and aref climb to the arbiter on met4 trunks beside them. The trim switches took a
row pair of their own, each PMOS under its NMOS, with the far plates' switches nearest the centre
line in the order of their buses. Each array now holds, from the comparator up, the trim rows, the
fixed load, the coupling capacitor's X rows and its sense rows, and its top-plate straps are
0.34 um wide instead of 0.5. The precharge delay's two PMOS sit side by side, and en took the met3
line beside clkc. The slice grew from 108.2 to 120.1 um in height. It is DRC clean and matched
(`signoff run signoff/outskew_slice.toml`), and its planted trunk fault is still caught.

| Extracted wiring (fF) | Before | After |
|---|---|---|
| X, vin side | 65.2 | 51.6 |
| X, vref side | 65.9 | 52.4 |
| ain | 19.4 | 10.9 |
| aref | 21.4 | 11.5 |
| sense node, vin side | 51.2 | 45.0 |
| sense node, vref side | 51.6 | 44.1 |
| release | 11.7 | 7.9 |
| en | 32.3 | 29.7 |

X's coupling to ain fell from 3.2 to 1.5 fF (vin side) and to clkc from 2.5 to 0.8 fF. The same
probe then gives the following, with the extracted bias.

| Corner | Release (ns) | Sense slope (V/ns) | X at clkc (V) | X lowest (V) | ain at mid-rail (ns) |
|---|---|---|---|---|---|
| slow_cold, before | 1.41 | 0.26 | 1.048 | 0.647 | none |
| slow_cold, after | 1.17 | 0.32 | 1.031 | 0.587 | none |
| tt, before | 1.05 | 0.17 | 0.923 | 0.685 | none |
| tt, after | 0.86 | 0.21 | 0.923 | 0.562 | none |

The decision bench of the slice's configuration still gives no figure at slow_cold: no comparator's
output moved through the trip-point search. With every wiring capacitor on X (but for its straps to
cmid) and on ain and aref removed from a copy of the new extraction, ain and aref still cross
mid-rail 4.25 and 4.56 ns after clkc. About 11 fF of X's remaining 13 fF to vss lies in the array's
rows and bus, and cmid carries 18 fF to vss in its plate margins.

## What limits it

- X's wiring to vss in the arrays and cmid's in its plate margins, which keep a near 0.46.
- The reset depth at slow_cold, now that the netlists take the drawn width bins.
- The sense node's 45 fF of wiring and the precharge release, 1.17 ns after clkc.

## Next

- A shallower reset depth at slow_cold, without losing the trim step at fast_hot, where
  trim_step_min has 0.08 mV of margin.
- The leading vss dummy column and narrower bottom plates between cells, for X's and cmid's load.
- Then the sense stage's current for the extracted sense node, with the time gain read on the
  extracted slice.
