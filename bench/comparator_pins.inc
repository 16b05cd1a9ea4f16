* STAND-IN COMPARATOR
* The load of one schematic comparator on each line that it shares with the others, with no current
* and no kick: the largest small-signal load of each pin over precharge, evaluation and the stopped
* state at tt, slow_cold and fast_hot (bench/dev/pin_loads.sp). The bias's start-up bench puts it in
* fourteen of the converter's slices, so that the lines charge as in the converter while one real
* comparator decides.
.subckt outskew_comparator_pins vin vref clkc stop vbias vcas vreset trim0 trim1 trim2 trim3 dout vdd vss
* pair gates, 36.7 fF at slow_cold in precharge
cvin vin vss 37f
cvref vref vss 37f
* tail gates, 248 fF at slow_cold in evaluation
cvbias vbias vss 250f
* X nodes reset through their switches in precharge, 463 fF at slow_cold
cvreset vreset vss 460f
* cascode and clamp gates, 11.2 fF at fast_hot
cvcas vcas vss 12f
* 27.2 fF at fast_hot in precharge; stop 1.5 fF
cclkc clkc vss 27f
cstop stop vss 2f
* holds the unused output low
rdout dout vss 1meg
.ends
