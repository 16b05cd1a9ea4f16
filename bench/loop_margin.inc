* LOOP GAIN
* The loop is open in the netlist copy: the inductor closes it at DC only and the injection capacitor
* drives the replica's tail gate, so v(vbias) over the drive is the loop gain.
lbreak vbias xbias.sense 1e9
cinject inject xbias.sense 1
vinject inject 0 dc 0 ac 1

.control
op
ac dec 40 1k 1g
let loopgain = -v(vbias) / v(xbias.sense)
let gainmag = db(loopgain)
let gainphase = 180 / pi * cph(loopgain)
meas ac dc_gain_db find gainmag at=1k
meas ac unity_hz when gainmag=0 fall=1
meas ac unity_phase find gainphase when gainmag=0 fall=1
let margin = 180 + unity_phase
echo "dc_gain_db = $&dc_gain_db"
echo "unity_hz = $&unity_hz"
echo "phase_margin_deg = $&margin"
.endc
