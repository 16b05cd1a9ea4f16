# Held-node drift, attempt 2

Rows: held_drift (own row, at most 2.0 mV).

What changed: the drain switches went from 1/0.15 to 0.42/0.3, so that they need more gate-source
voltage to pass the pair's current and hold the drains lower while the sense nodes are still high
(a smaller drain swing, doc/attempts/held_drift-1.md). Hold capacitor at 1.5 pF as on main.

Figures: held bench at tt, `signoff sim signoff/outskew.toml held --corner tt`, schematic, on a copy
of the tree with this comparator. The drift read 2.97 mV against 2.98 mV on main, and the step at
0.5 ns grew from 0.5 to 1.2 mV.

Outcome: no gain, so the other corners were not run. By estimate (not a run), the switch works
near its threshold at the pair's current, where five times less width over length moves its
gate-source voltage by tens of millivolts only, so the drains still start close to where they did
and follow the sense nodes down inside the window. Holding them lower would take a cascode gate well
below vdd with its own bias, and at slow_cold the drains already start at 0.4 to 0.55 V, close to
where the pair leaves saturation on the upper taps.
