* ============================================================================
* div4.spice          static divide-by-4, two ripple divide-by-2 stages
* ============================================================================
.subckt div4 CK Q VDD VSS

xfirst   CK   half  VDD VSS  div2
xsecond  half Q     VDD VSS  div2

.ends
