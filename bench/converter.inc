.include $ROOT/netlist/outskew_adc.spice

* SOLVER
* A 45-conversion ramp at tt took 576 s of CPU with KLU and 835 s with the default sparse solver,
* with the same fifteen decisions in every conversion and held values within 0.08 mV.
.options klu

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp_src 0 1.028
vrefn refn_src 0 0.772
rrefp refp_src refp 2
rrefn refn_src refn 2

* TRIM AT CENTRE CODE
vtrim trim 0 0

* CONVERTER
xadc vin refp refn clk
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vdd 0 outskew_adc
