* ============================================================================
* div2.spice          static divide-by-2, toggles on CK falling edges
* ============================================================================
.subckt div2 CK Q VDD VSS

* ----------------------------------------------------------------------------
* First latch, NMOS pass open while CK is high
* ----------------------------------------------------------------------------
* The pass device leaves m one threshold short of VDD, so the inverter is
* skewed low and the weak keeper completes the level.
XM1   m     CK    Q     VSS  sg13_lv_nmos  w=1.0u   l=0.13u  ng=1
XM2   mb    m     VDD   VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
XM3   mb    m     VSS   VSS  sg13_lv_nmos  w=1.2u   l=0.13u  ng=1
XM4   m     mb    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.3u   ng=1   ; keeper, completes the high
XM5   m     mb    VSS   VSS  sg13_lv_nmos  w=0.15u  l=1.0u   ng=1   ; keeper

* ----------------------------------------------------------------------------
* Second latch, PMOS pass open while CK is low
* ----------------------------------------------------------------------------
* Mirror of the first latch, skewed high for the weak low of the PMOS pass.
XM6   s     CK    mb    VDD  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1
XM7   sb    s     VDD   VDD  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1
XM8   sb    s     VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
XM9   s     sb    VDD   VDD  sg13_lv_pmos  w=0.15u  l=1.0u   ng=1   ; keeper
XM10  s     sb    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.3u   ng=1   ; keeper, completes the low

* output, also the first latch input
XM11  Q     sb    VDD   VDD  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1
XM12  Q     sb    VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1

.ends
