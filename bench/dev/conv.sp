converter timing, eight conversions
.include $ROOT/bench/converter.inc
.include $ROOT/bench/encoder_loads.inc
vclk clksrc 0 pulse({vdd} 0 1.95n 100p 100p 4.9n 10n)
rclk clksrc clk 50
vin vsrc 0 pwl(0 0.85 20n 0.85 100n 0.95)
rvin vsrc vin 1k
.tran 20p 40n 0 0.1n
.save v(xadc.vcas) v(xadc.vbias) v(xadc.vreset) v(d8) v(d1) v(d15) v(xadc.vhold) v(xadc.clkc) v(xadc.stop) v(vin) v(xadc.xslice8.xcomp_sin) v(xadc.xslice8.xcomp_sref) v(xadc.xslice8.xcomp_tail)
.control
run
meas tran v60 find v(xadc.vhold) at=65n
wrdata conv.txt v(xadc.vcas) v(xadc.vbias) v(xadc.vreset) v(xadc.vhold) v(xadc.clkc) v(xadc.stop) v(vin) v(xadc.xslice8.xcomp_sin) v(xadc.xslice8.xcomp_sref) v(xadc.xslice8.xcomp_tail)
rusage all
.endc
.end
