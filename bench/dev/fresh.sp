trip point of code 0 on tap 8 after different histories

vdd vdd 0 {vdd}
vss vss 0 0
vclk clksrc 0 pulse({vdd} 0 1n 0.1n 0.1n 4.9n 10n)
rclk clksrc clk 50
xclock clk vbias phi phib clkc stop vdd vss outskew_clockgen
vbiaslo biaslo 0 0.772
vbiashi biashi 0 0.836
xbias biaslo biashi vbias vcas vreset vdd vss outskew_bias
vlow low 0 0
vhigh high 0 {vdd}
vinsrc vinsrc 0 pwl(0 0.9 10.5n 0.9 10.6n 0.9)
rin vinsrc vin 1k
vref vref 0 0.9
* code 0: every trim pin low
xdut vin vref clkc stop vbias vcas vreset low low low low dout vdd vss outskew_comparator
xload clkc dout vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
.options gminsteps=0 klu rshunt=1e12 reltol=3e-4
.control
save v(dout)
let supply = @vdd[dc]
let method = 0
let low = 0
let high = 0
let count = 0
let middle = 0
let value = 0
let last = 0
let history = 0
while method < 4
  * 0: probe is the first conversion; 1: probe held for two conversions, read at the second;
  * 2: one conversion 128 mV above, then the probe; 3: one conversion 128 mV below, then the probe
  let low = -0.006
  let high = 0.006
  let count = 0
  while count < 10
    let middle = (low + high) / 2
    let value = 0.9 + middle
    let history = value
    if method = 2
      let history = 1.028
    end
    if method = 3
      let history = 0.772
    end
    if method = 0
      alter @vinsrc[pwl] = [ 0 $&value 10.5n $&value 10.6n $&value ]
      tran 20p 7n 0 0.1n
    else
      alter @vinsrc[pwl] = [ 0 $&history 10.5n $&history 10.6n $&value ]
      tran 20p 17n 0 0.1n
    end
    let last = length(time) - 1
    if v(dout)[$&last] > supply / 2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let count = count + 1
  end
  let value = 1000 * (low + high) / 2
  echo "trip_method$&method = $&value"
  let method = method + 1
end
.endc
.end
