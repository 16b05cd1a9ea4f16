# Trip point follows the pair's floating source

In precharge the pair's source and both drains float together, cut from the tail and the cascodes.
They keep the level of the last evaluation, which follows the higher of the two gates. A scratch
copy of the memory bench that holds tap 1 and tap 15 at their trip points after a conversion at each
end of the window, and reads the sense-edge time difference at every probe, shows the node 44 mV
apart on tap 1 (0.226 V after the top of the window, 0.182 V after the bottom) and 29 mV apart on
tap 15, at tt. The X nodes agree to 0.3 mV and din and dref, now joined in precharge, to 0.01 mV.

The source and drains move from that level to the working level after en rises, and the gate charge
of that move reaches vin through its 1 kOhm while vref sits on the tap's 2 pF. The edges differ by
7.6 ps on tap 1 and 6.4 ps on tap 15 between the two histories, about 0.85 mV at the time gain.

Not fixed yet. The level must be set in precharge from something other than the last decision: a
bleed to a fixed level costs a kick at every clkc edge, so the candidates are a reset of the source
to a level derived from the slice's own tap, or a tail switch below the tail device so the tail's
drain stays on the floating node and the node moves less after en.
