* SUPPLY
* ramps from 0 V in 1 us
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 1n 0.1n 0.1n 4.9n 10n)
rclk clksrc clk 50
xclockgen clk vbias phi phib clkc stop vdd vss outskew_clockgen
