* ============================================================================
* coil.spice          tank coil, pi model of 1 nH with Q of 10
* ============================================================================
.subckt coil A B VSS

* series branch
* R is wL/Q at 6.4 GHz, so the Q holds at the lock frequency only.
L1   A     mid   1.0n
R1   mid   B     4.02

* shunt capacitance to substrate
CA   A     VSS   20f
CB   B     VSS   20f

.ends
