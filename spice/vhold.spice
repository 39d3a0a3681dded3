* ============================================================================
* vhold.spice         holds VCTRL at mid-window during the band search
* ============================================================================
.subckt vhold VCTRL HOLD VDD VSS

* divider, 0.479 VDD, 12 kohm in all
* The low source resistance lets VCTRL settle through the filter R into C1
* within 1 us, at the cost of 100 uA standing current.
XR1   VDD    tap   VSS  rppd          w=1u    l=24.1u b=0
XR2   tap    VSS   VSS  rppd          w=1u    l=22.15u b=0

* switch, gate at 0 V leaves it far below threshold when off
XM1   VCTRL  HOLD  tap  VSS  sg13_lv_nmos  w=10u   l=0.13u  ng=2

.ends
