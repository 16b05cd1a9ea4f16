# X short of the switching point on the extracted slice

On the extracted slice at slow_cold no comparator of the decision bench decided within plus or minus
30 mV of its tap. X is reset to vreset (1.04 V, about 1.06 V after the clkc edge), and the sense
node falls 0.96 V to its clamp at 0.66 V. X followed it by a = 0.42 and stopped at 0.63 V, 15 mV
above the threshold inverter's switching point of 0.614 V, so neither inverter switched.

The fixed load of 18 units had been sized for a schematic X node with no wiring. The drawn X node
adds about 12 fF to vss, 13 to 15 fF to other nets and the met4 straps over its units, so C_X rose
from about 150 fF in the schematic to about 200 fF at slow_cold. Taking the whole fixed load out
raises a only to about 0.52 (estimate from the extracted capacitances), which leaves X about 0.05 V
past the switching point.

## Fix, measured and not yet in the netlist

With no fixed-load units the wiring takes their place, and the coupling capacitor grows from 52 to
72 units (18 a row in the array, and the two fixed-load rows are dropped, so the slice is 5.6 um
shorter). Those counts were drawn, matched and checked on the extracted slice, but the netlist keeps
52 and 18 for now: on the schematic, which has no wiring on X, they raise a to about 0.78, which
moves every schematic figure that the converter's benches still judge, and the extracted slice does
not decide with them either (below). Estimated from the extracted capacitances with the inverter's
gate taken as 22 fF:

| Slice | a at slow_cold | C_X at slow_cold | Sense node load through C_c |
|---|---|---|---|
| 52 coupling, 18 fixed | 0.43 | 200 fF | 79 fF |
| 52 coupling, no fixed | 0.52 | 166 fF | 71 fF |
| 72 coupling, no fixed | 0.57 | 187 fF | 77 fF |

C_X therefore stays above its schematic value, and the sense node carries slightly less than
before, because the series load behind C_c fell. With 64 units the overdrive at slow_cold was
0.116 V, which leaves little margin above 0.1 V.

We checked the counts with a copy of the decision bench that holds the input 12 mV above taps 1 and
15 and prints X's lowest level in the second evaluation (extracted slice and bias). At fast_hot the
sense node has not finished its swing by stop, so that corner was also run with a 14.4 ns
evaluation. X overdrive is the switching point less X's lowest level.

| Corner | vreset | X lowest, tap 1 | X overdrive, taps 1 and 15 | a, tap 1 |
|---|---|---|---|---|
| slow_cold | 1.034 V | 0.475 V | 0.140 V, 0.147 V | 0.58 |
| tt | 0.918 V | 0.417 V | 0.202 V, 0.206 V | 0.50 |
| fast_hot, 14.4 ns evaluation | 0.848 V | 0.453 V | 0.167 V, 0.168 V | 0.39 |
| fast_hot, at stop | 0.848 V | 0.547 V | 0.072 V, 0.091 V | 0.43 |

With 52 and 18 units the same copy gave -0.015 V at slow_cold, 0.063 V at tt and 0.008 V at fast_hot
(at stop) on tap 1.

## What is left

With 72 and no fixed units the decision bench (extracted slice and bias) still gives no figure at
slow_cold, tt or fast_hot. Its trip-point search finds trip points at tt and fast_hot, but at plus and minus 1 mV no dout
changes before the end of the evaluation. A copy of the bench with the input 38 mV below taps 1 and
15 in the first evaluation and 12 mV above them in the second shows the same at every corner, and
the slice with 52 coupling and 18 fixed units fails that copy at tt too. In the second evaluation
on tap 1:

| Corner | X crosses the switching point | ain at 4.0 ns | Sense node slope |
|---|---|---|---|
| slow_cold | 2.73 ns | 0.37 V | 0.5 V/ns from 1.5 ns, flat from 1.0 to 1.5 ns |
| tt | 2.67 ns | 1.00 V | 0.38 V/ns from 1.0 ns |
| fast_hot | 3.47 ns | 0.40 V | 0.23 V/ns from 1.0 ns |

Times are from clkc rising. The same netlist as a schematic slice falls at 0.9 V/ns at tt, and its
inverter output passes 0.5 V 1.2 ns after clkc. On the schematic slice the decision bench gives
t_decide_ns of 1.96, 1.57 and 1.65 at slow_cold, tt and fast_hot.

- The extracted sense node is about 2.4 times slower than the schematic one. Behind C_c it sees
  a L, where L is X's load other than C_c, so X's wiring loads the sense node as well as lowering a.
  More coupling units raise a and shorten the fall to the switching point only a little, because
  the a L term does not shrink.
- Once X has crossed, the inverter output rises at about 0.4 V/ns at slow_cold with X 0.14 V below
  the switching point, so ain is still below mid-rail at stop.

Both are outside the threshold block's capacitors. The sense stage and its wiring must be faster,
X's wiring must shrink (doc/failures/slice-x-wiring-capacitance.md), and the inverter's pull-up
must be stronger at slow_cold.
