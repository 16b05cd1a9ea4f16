# Ramp timed out in a loaded CI run

A clean-clone run of .ci/run, made while a second whole signoff run shared the machine, failed with
the ramp at tt not finished after signoff's default 30 minutes; on its own core the same ramp takes
about 18 minutes. The ramp bench now allows 60 minutes and the power bench, which carries the encoder
and takes about 10 minutes alone, 40 minutes. A later machine may have two cores rather than eight,
so the ramp's length stays under watch in the README's speed section.
