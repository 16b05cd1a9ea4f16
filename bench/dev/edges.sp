threshold edge timing of one comparator on tap 8 over the trim code

vdd vdd 0 {vdd}
vss vss 0 0
vclk clksrc 0 pulse({vdd} 0 1n 0.1n 0.1n 4.9n 10n)
rclk clksrc clk 50
xclock clk vbias phi phib clkc stop vdd vss outskew_clockgen
vbiaslo biaslo 0 0.772
vbiashi biashi 0 0.836
xbias biaslo biashi vbias vcas vreset vdd vss outskew_bias
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vinsrc vinsrc 0 0.9
rin vinsrc vin 1k
vref vref 0 0.9
xdut vin vref clkc stop vbias vcas vreset trim0 trim1 trim2 trim3 dout vdd vss outskew_comparator
xload clkc dout vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
.options gminsteps=0 klu rshunt=1e12 reltol=3e-4

.control
save @m.xdut.xpairin.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xpairin.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xtail.msky130_fd_pr__nfet_01v8[id] v(xdut.tail) v(xdut.din) v(xbias.vm) v(clkc) v(stop) v(xdut.sin) v(xdut.sref) v(xdut.xthin.x) v(xdut.xthref.x) v(xdut.ain) v(xdut.aref) v(vreset) v(dout)
let supply = @vdd[dc]
let half = supply / 2
compose codes values 0 4 8 12 15
compose b0 values 0 0 0 0 1
compose b1 values 0 0 0 0 1
compose b2 values 0 1 0 1 1
compose b3 values 1 1 0 0 0
compose offsets values -0.001 0 0.001
let i = 0
let j = 0
let value = 0
let code = 0
let offset = 0
let xin = 0
let xref = 0
while i < 5
  let value = supply * b0[$&i]
  alter vtrim0 dc = $&value
  let value = supply * b1[$&i]
  alter vtrim1 dc = $&value
  let value = supply * b2[$&i]
  alter vtrim2 dc = $&value
  let value = supply * b3[$&i]
  alter vtrim3 dc = $&value
  let j = 0
  while j < 3
    let value = 0.9 + offsets[$&j]
    alter vinsrc dc = $&value
    tran 20p 38n 0 0.1n
    meas tran tclk when v(clkc)=$&half rise=3
    meas tran tstop when v(stop)=$&half rise=3
    meas tran tain when v(xdut.ain)=$&half rise=3
    meas tran taref when v(xdut.aref)=$&half rise=3
    meas tran xreset find v(xdut.xthin.x) at=30.9n
    meas tran sin_at find v(xdut.sin) at=$&tain
    meas tran xin_at find v(xdut.xthin.x) at=$&tain
    meas tran vres find v(vreset) at=30.9n
    meas tran vmid find v(xbias.vm) at=30.9n
    meas tran txin when v(xdut.xthin.x)=$&vmid fall=3
    meas tran txref when v(xdut.xthref.x)=$&vmid fall=3
    let early = tclk + 0.4e-9
    meas tran sin_early find v(xdut.sin) at=$&early
    meas tran xin_early find v(xdut.xthin.x) at=$&early
    meas tran sin_cross find v(xdut.sin) at=$&txin
    meas tran gm_cross find @m.xdut.xpairin.msky130_fd_pr__nfet_01v8_lvt[gm] at=$&txin
    meas tran id_cross find @m.xdut.xpairin.msky130_fd_pr__nfet_01v8_lvt[id] at=$&txin
    meas tran itail_cross find @m.xdut.xtail.msky130_fd_pr__nfet_01v8[id] at=$&txin
    meas tran tail_cross find v(xdut.tail) at=$&txin
    meas tran din_cross find v(xdut.din) at=$&txin
    let iogm = 1000 * id_cross / gm_cross
    let code = codes[$&i] - 8
    let offset = 1000 * offsets[$&j]
    let dt = (taref - tain) * 1e12
    let tc = (tain - tclk) * 1e9
    let ts = (tstop - tclk) * 1e9
    let tx = (txin - tclk) * 1e9
    let dtx = (txref - txin) * 1e12
    echo "code $&code offset_mv $&offset dt_ps $&dt dtx_ps $&dtx tain_ns $&tc tstop_ns $&ts xreset $&xreset vres $&vres sin_at_edge $&sin_at xin_at_edge $&xin_at tx_ns $&tx vm $&vmid s_early $&sin_early x_early $&xin_early s_cross $&sin_cross iogm_mv $&iogm id_ua $&id_cross tail_v $&tail_cross din_v $&din_cross"
    destroy all
    let j = j + 1
  end
  let i = i + 1
end
.endc
.end
