# Sense nodes across the inverter channel

The revised comparator's sense node carries little of its own load. With I/gm held, each side of
the pair sinks about 10 uA at slow_cold, so every femtofarad of wiring on sin or sref delays the
sense node's fall by about 65 ps. The first drawing of the revised slice put 18 fF there and
decided in 4.61 ns against the 4.0 ns limit (doc/attempts/slice_decision_1mv-4.md).

Two parts of that drawing carried most of it:
- The met1 strap over each inverter array's input line ran the full array, 27 um on the N side
  and 21 um on the P side, beside the rail contacts and the leg node bars.
- The N and P arrays faced each other across a channel of 22 tracks, and sin crossed it twice, once
  at the arrays and once at the clkc switch and precharge device.

The fix:
- The strap covers the trimmed legs only. The fixed units take the input from the line's poly,
  which delays both sides alike.
- The inverter rows sit back to back. The switch and precharge drains take the strap directly, and
  the two straps join over the rails on one short met2 jog, so the sense nodes enter no channel.
- The leg node bars moved to li and the strap moved away from them.
- Channel tracks share a level where their spans leave room. The channel under the N arrays now
  also serves the pair, in 20 levels, and the one over the P arrays has 13.

That brought the wiring to 8.5 fF on each sense node and the decision at slow_cold to 3.70 ns
(doc/attempts/slice_decision_1mv-5.md).
