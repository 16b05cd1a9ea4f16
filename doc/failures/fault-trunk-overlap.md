# Planted trunk short that shorted nothing

A first version of the layout fault typed the setin trunk at the x of the din trunk. The din trunk
runs from the sense channel to the inverter channel and the setin trunk from the inverter channel to
the arbiter channel, so the two met3 pieces met no shape of each other. LVS still matched, and the
faults check reported that no item of lvs went from pass to fail.

A trunk typed onto another one's x shorts the two nets only where their channel spans overlap. The
patch now puts the aref trunk at the x of the ain trunk. Both run from the sense channel to the
inverter channel, and LVS finds ain and aref merged.
