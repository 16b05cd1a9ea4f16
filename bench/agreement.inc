* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp_src 0 1.028
vrefn refn_src 0 0.772
rrefp refp_src refp 2
rrefn refn_src refn 2

* CLOCK
* clk falls at 0.5 ns + k * 10 ns. While hold is 1 it stays high and the sampler keeps tracking. hold
* changes only while the pulse is high, so it adds no edge of its own.
vclkp clkp 0 pulse({vdd} 0 0.5n 100p 100p 4.9n 10n)
vhold hold 0 0
bclk clksrc 0 v = max(v(clkp), {vdd}*v(hold))
rclk clksrc clk 50

* INPUT
vlevel vsrc 0 0.78
rvin vsrc vin 1k

* TRIM PINS
vtrim1_0 trim1_0 0 0
vtrim1_1 trim1_1 0 0
vtrim1_2 trim1_2 0 0
vtrim1_3 trim1_3 0 0
vtrim2_0 trim2_0 0 0
vtrim2_1 trim2_1 0 0
vtrim2_2 trim2_2 0 0
vtrim2_3 trim2_3 0 0
vtrim3_0 trim3_0 0 0
vtrim3_1 trim3_1 0 0
vtrim3_2 trim3_2 0 0
vtrim3_3 trim3_3 0 0
vtrim4_0 trim4_0 0 0
vtrim4_1 trim4_1 0 0
vtrim4_2 trim4_2 0 0
vtrim4_3 trim4_3 0 0
vtrim5_0 trim5_0 0 0
vtrim5_1 trim5_1 0 0
vtrim5_2 trim5_2 0 0
vtrim5_3 trim5_3 0 0
vtrim6_0 trim6_0 0 0
vtrim6_1 trim6_1 0 0
vtrim6_2 trim6_2 0 0
vtrim6_3 trim6_3 0 0
vtrim7_0 trim7_0 0 0
vtrim7_1 trim7_1 0 0
vtrim7_2 trim7_2 0 0
vtrim7_3 trim7_3 0 0
vtrim8_0 trim8_0 0 0
vtrim8_1 trim8_1 0 0
vtrim8_2 trim8_2 0 0
vtrim8_3 trim8_3 0 0
vtrim9_0 trim9_0 0 0
vtrim9_1 trim9_1 0 0
vtrim9_2 trim9_2 0 0
vtrim9_3 trim9_3 0 0
vtrim10_0 trim10_0 0 0
vtrim10_1 trim10_1 0 0
vtrim10_2 trim10_2 0 0
vtrim10_3 trim10_3 0 0
vtrim11_0 trim11_0 0 0
vtrim11_1 trim11_1 0 0
vtrim11_2 trim11_2 0 0
vtrim11_3 trim11_3 0 0
vtrim12_0 trim12_0 0 0
vtrim12_1 trim12_1 0 0
vtrim12_2 trim12_2 0 0
vtrim12_3 trim12_3 0 0
vtrim13_0 trim13_0 0 0
vtrim13_1 trim13_1 0 0
vtrim13_2 trim13_2 0 0
vtrim13_3 trim13_3 0 0
vtrim14_0 trim14_0 0 0
vtrim14_1 trim14_1 0 0
vtrim14_2 trim14_2 0 0
vtrim14_3 trim14_3 0 0
vtrim15_0 trim15_0 0 0
vtrim15_1 trim15_1 0 0
vtrim15_2 trim15_2 0 0
vtrim15_3 trim15_3 0 0

* CONVERTER
xadc vin refp refn clk
+ trim1_0 trim1_1 trim1_2 trim1_3
+ trim2_0 trim2_1 trim2_2 trim2_3
+ trim3_0 trim3_1 trim3_2 trim3_3
+ trim4_0 trim4_1 trim4_2 trim4_3
+ trim5_0 trim5_1 trim5_2 trim5_3
+ trim6_0 trim6_1 trim6_2 trim6_3
+ trim7_0 trim7_1 trim7_2 trim7_3
+ trim8_0 trim8_1 trim8_2 trim8_3
+ trim9_0 trim9_1 trim9_2 trim9_3
+ trim10_0 trim10_1 trim10_2 trim10_3
+ trim11_0 trim11_1 trim11_2 trim11_3
+ trim12_0 trim12_1 trim12_2 trim12_3
+ trim13_0 trim13_1 trim13_2 trim13_3
+ trim14_0 trim14_1 trim14_2 trim14_3
+ trim15_0 trim15_1 trim15_2 trim15_3
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vdd 0 outskew_adc
