* CLOCK
vclk clksrc 0 pulse(0 {vdd} 1n 0.1n 0.1n 4.9n 10n)
rclk clksrc clk 50
xclockgen clk vbias phi phib clkc stop vdd vss outskew_clockgen
