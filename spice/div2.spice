* ============================================================================
* div2.spice          static divide-by-2, toggles on CK falling edges
* ============================================================================
.subckt div2 CK Q VDD VSS

* clock complement
XC1   ckb   CK    VDD   VDD  sg13_lv_pmos  w=0.8u   l=0.13u  ng=1
XC2   ckb   CK    VSS   VSS  sg13_lv_nmos  w=0.4u   l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Master latch, open while CK is high
* ----------------------------------------------------------------------------
XM1   m     CK    Q     VSS  sg13_lv_nmos  w=0.4u   l=0.13u  ng=1
XM2   m     ckb   Q     VDD  sg13_lv_pmos  w=0.8u   l=0.13u  ng=1
XM3   mb    m     VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XM4   mb    m     VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XM5   m     mb    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1   ; keeper, overdriven through the gate
XM6   m     mb    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.5u   ng=1   ; keeper

* ----------------------------------------------------------------------------
* Slave latch, open while CK is low
* ----------------------------------------------------------------------------
XS1   s     ckb   mb    VSS  sg13_lv_nmos  w=0.4u   l=0.13u  ng=1
XS2   s     CK    mb    VDD  sg13_lv_pmos  w=0.8u   l=0.13u  ng=1
XS3   sb    s     VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XS4   sb    s     VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XS5   s     sb    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1   ; keeper
XS6   s     sb    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.5u   ng=1   ; keeper

* output, also the master input
XO1   Q     sb    VDD   VDD  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1
XO2   Q     sb    VSS   VSS  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1

.ends
