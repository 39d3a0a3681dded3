* ============================================================================
* div4.spice          static divide-by-4 with FB driver
* ============================================================================
.subckt div4 CK Q VDD VSS

xfirst   CK    half  VDD VSS  div2
xsecond  half  qd    VDD VSS  div2

* ----------------------------------------------------------------------------
* FB driver
* ----------------------------------------------------------------------------
* Q drives the detector's FB input, the FBH divider and the return wire,
* about 20 fF in all.
XD1   qdb   qd    VDD   VDD  sg13_lv_pmos  w=3.6u   l=0.13u  ng=1
XD2   qdb   qd    VSS   VSS  sg13_lv_nmos  w=1.8u   l=0.13u  ng=1
XD3   Q     qdb   VDD   VDD  sg13_lv_pmos  w=8.0u   l=0.13u  ng=2
XD4   Q     qdb   VSS   VSS  sg13_lv_nmos  w=4.0u   l=0.13u  ng=2

.ends
