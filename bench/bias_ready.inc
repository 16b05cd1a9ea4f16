* START-UP IN THE CONVERTER'S WIRING
* slice 8 whole, the others as stand-ins (bench/bias.py writes the converter from outskew_adc.spice)

* SUPPLY AND CLOCK
* vdd ramps from 0 V in 1 us with the clock running from the start, its level following the supply
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vclkp clkp 0 pulse(0 1 1n 0.1n 0.1n 4.9n 10n)
bclk clksrc 0 v = v(clkp) * v(vdd)
rclk clksrc clk 50

* REFERENCES AND TRIM AT CENTRE CODE
vrefp refp_src 0 1.028
vrefn refn_src 0 0.772
rrefp refp_src refp 2
rrefn refn_src refn 2
vtrim trim 0 0

* INPUT
* 16 mV above tap 8 (0.900 V) in the samples that clk captures at odd m and 16 mV below it at even
* m, driven through 1 kOhm; the sampler settles to about 6 mV either side. Each level is applied
* 0.2 ns after clk rises and sampled as clk falls.
vinsrc vinsrc 0 pulse(0.884 0.916 1.2n 0.1n 0.1n 9.9n 20n)
rin vinsrc vin 1k

* SCHEDULE
* clk rises at m*10 ns + 1 ns. rst_n is taken as released at the end of the ramp, so the first rise
* after it is m = 100. The encoder raises ready at the 102nd rise after rst_n (rtl/outskew_encoder.sv),
* m = 201, with the code of the decisions that clk captured at m = 200. Slice 8's decision is read
* 0.25 ns before each capture from m = 200 to 219, and vbias's start-up from the same run.
* vbias lies inside the converter, and the measures read a copy of it at the top
bvbias vbias 0 v = v(xadc.vbias)
* The largest step is 20 ps: the arbiter's latch resolves in about 50 ps, and a longer step can
* settle a race of the threshold edges inside one step, either way.
.tran 20p 2.2u 0 20p
.save v(vbias) v(d8) v(vdd)

.control
let runend = 2.2u
run
let m = 200
while m < 220
  let tm = 1n + m * 10n - 0.25n
  let dcap = -1
  meas tran dcap find v(d8) at=$&tm
  echo "d8_capture_$&m = $&dcap"
  let m = m + 1
end
let tend = runend - 1n
meas tran vdd_end find v(vdd) at=$&tend
echo "vdd_v = $&vdd_end"
.endc
