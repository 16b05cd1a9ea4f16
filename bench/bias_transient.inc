* START-UP AND KICK RUN
* 1 us of supply ramp and 0.6 us of clocked conversions, measured by bench/bias_settle.inc
.tran 20p 1.6u 0 0.2n
.save v(vbias)

.control
let runend = 1.6u
run
.endc
