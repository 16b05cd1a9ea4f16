# The pull-down's gate-drain charge kicks the inverter output below ground

With the limit on the pull-up side, a 1.5/3 lvt pull-down had its drain on the output. As the sense
node fell by 0.7 V, the output went to -0.46 V at tt (probe on one comparator, schematic), and the
limit, about 14 uA, then had to slew the output and its Miller charge back through 1.4 V. The output
edge came 0.8 to 1.2 ns after the sense node passed the switching point, the trim acted on that slew
as much as on the switching point, and the time gain at slow_cold was 1.7 ps/mV on tap 8.

Fix: a 0.84/0.15 cascode with its gate on vdd between the pull-down and the output. The time gain at
slow_cold came back only with the second change, the pair at W/L 9 (5.4/0.6) in place of 16, which
halves the tail current and lengthens the integration: 5.5 ps/mV on tap 8 and 12.6 ps/mV on tap 1
(quick trim estimate, schematic).
