# Fresh search read a removed vector

The trim bench's bisection from a fresh operating point computed its stop time as a control vector
after the one-transient search's last run, so the vector belonged to that run's plot. The loop's
`destroy all` then removed it, and the second probe's `tran` failed with "&second: no such
variable", which voided the bench at every corner. The vector is now made at the top of the control
block with the others (doc/failures/control-vectors-after-run.md).
