# Input pair sized with the regular nfet's mismatch

The offset budget gave the input pair 3.0 mV and sized it at about 3 um2 a device from the kit's
threshold mismatch of nfet_01v8, 3.356 mV um. The pair is nfet_01v8_lvt, whose coefficient in the
same model files is 5.456 mV um. At 5.4/0.6 each device then has 3.03 mV, and the pair 4.29 mV,
which alone takes most of the 5 mV limit. The split of the offset by device group
(doc/offset-sources.md, schematic, offset bench with every other group's mismatch taken away)
measured 3.92 mV for the pair over ten samples at tt, within the scatter of that figure.

The earlier offset attempts changed devices after the pair and could not move the sigma below the
pair's own part. Not fixed yet: a pair of twice the area (doc/attempts/offset_sigma-5.md) cut the
pair's part from 3.9 to 2.7 mV but raised the whole sigma to 5.24 mV at tt and doubled the kickback.
A pair at about 6.6 um2 a device for its 3.0 mV (about 7.7/0.86 at the same W/L), with the bias's
replica devices and the kick neutralisation following, still needs a neutralisation that cancels its
larger kick on vin, and the devices after the pair must shrink their part at slow_cold as well
(doc/offset-sources.md).
