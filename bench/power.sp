Outskew power: thirty conversions spread over the window at 100 MS/s, encoder included
.include $ROOT/bench/converter.inc

* CLOCK
* falls (sampling instant) at 2 ns + k*10 ns, rises at 7 ns + k*10 ns
vclk clksrc 0 pulse({vdd} 0 1.95n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* INPUT
* two warm-up conversions, then thirty levels 8.5 mV apart from 0.776 V, each applied as its track phase begins
.param period=10n tedge=100p
.func level(n) {0.776 + 8.5m*max(0, min(29, n-2))}
.func index(t) {floor((t + 2.9n)/period)}
.func frac(t) {(t + 2.9n)/period - index(t)}
bvin vsrc 0 v = level(index(time)-1) + (level(index(time)) - level(index(time)-1))*min(1, frac(time)*period/tedge)
rvin vsrc vin 1k

* ENCODER
* The routed encoder as kit-cell transistors on the converter's own vdd, clocked from the clk pin. Its
* ports come in the order that OpenROAD writes them: clk, code, ready, rst_n, then therm[0], therm[10] to
* therm[14] and therm[1] to therm[9], then VSS and VDD.
vrstn rstn 0 {vdd}
xencoder clk code0 code1 code2 code3 ready rstn d1 d11 d12 d13 d14 d15 d2 d3 d4 d5 d6 d7 d8 d9 d10 0 vdd
+ outskew_encoder

* RUN
* average over the thirty whole cycles from the third sampling instant
.tran 20p 323n 0 0.2n
.save i(vdd) v(vin)
.meas tran supply_a avg i(vdd) from=22n to=322n
.meas tran supply_mw param='-supply_a*vdd*1e3'
.end
