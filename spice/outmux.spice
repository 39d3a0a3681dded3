* ============================================================================
* outmux.spice        glitch-free tap select and output buffer
* ============================================================================
.subckt outmux D2 D4 D8 SEL0 SEL1 OE OUT VDD VSS

* ----------------------------------------------------------------------------
* Select capture
* ----------------------------------------------------------------------------
* The first stage of each bit samples SEL while D8 is high. The second stage
* passes it through three series PMOS only while D2, D4 and D8 are all low,
* so the taps change over in the one slot where the old and new tap are both
* low. The second stage passes a weak low, which only eases the on-gate PMOS.
XMA0  m0    D8    SEL0  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMA1  mb0   m0    VDD   VDD  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1   ; weak, m0 high is one Vt short
XMA2  mb0   m0    VSS   VSS  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XMB0  p0a   D8    mb0   VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMB1  p0b   D4    p0a   VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMB2  x0    D2    p0b   VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMB3  y0    x0    VDD   VDD  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XMB4  y0    x0    VSS   VSS  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1

XMA3  m1    D8    SEL1  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMA4  mb1   m1    VDD   VDD  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XMA5  mb1   m1    VSS   VSS  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XMB5  p1a   D8    mb1   VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMB6  p1b   D4    p1a   VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMB7  x1    D2    p1b   VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMB8  y1    x1    VDD   VDD  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XMB9  y1    x1    VSS   VSS  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Tap mux, SEL0 picks D2 or D4, SEL1 picks that or D8
* ----------------------------------------------------------------------------
XMT0  a     x0    D2    VSS  sg13_lv_nmos  w=1.0u  l=0.13u  ng=2
XMT1  a     y0    D2    VDD  sg13_lv_pmos  w=2.0u  l=0.13u  ng=2
XMT2  a     y0    D4    VSS  sg13_lv_nmos  w=1.0u  l=0.13u  ng=2
XMT3  a     x0    D4    VDD  sg13_lv_pmos  w=2.0u  l=0.13u  ng=2
XMT4  n     x1    a     VSS  sg13_lv_nmos  w=1.0u  l=0.13u  ng=2
XMT5  n     y1    a     VDD  sg13_lv_pmos  w=2.0u  l=0.13u  ng=2
XMT6  n     y1    D8    VSS  sg13_lv_nmos  w=1.0u  l=0.13u  ng=2
XMT7  n     x1    D8    VDD  sg13_lv_pmos  w=2.0u  l=0.13u  ng=2

* ----------------------------------------------------------------------------
* Output enable and driver
* ----------------------------------------------------------------------------
* OE acts directly, so OUT is held low even when the taps stand still.
XMN0  nb    n     VDD   VDD  sg13_lv_pmos  w=3.0u  l=0.13u  ng=4
XMN1  nb    OE    VDD   VDD  sg13_lv_pmos  w=1.6u  l=0.13u  ng=2
XMN2  nb    n     nn    VSS  sg13_lv_nmos  w=3.0u  l=0.13u  ng=4
XMN3  nn    OE    VSS   VSS  sg13_lv_nmos  w=3.0u  l=0.13u  ng=4
XMD0  OUT   nb    VDD   VDD  sg13_lv_pmos  w=12.0u  l=0.13u  ng=12   ; 100 fF at 3.2 GHz
XMD1  OUT   nb    VSS   VSS  sg13_lv_nmos  w=6.0u  l=0.13u  ng=6

.ends
