# Decoupling rail pad shorted vreset to vss

The first drawing of the third slice put vss inside the group of port lines on the left, with
vbias, vin, stop, vcas and vreset beyond it. The channel tracks to those lines then passed the vss
line, where the decoupling rows drop their rails to met2 and met3. One of those met2 pads landed on
the vreset track of the threshold channel, so DRC found a met2 spacing error and LVS found vreset
and vss shorted.

vss is now the outermost line. No comparator track crosses it, and the decoupling rows end short
of it and reach it from the left.
