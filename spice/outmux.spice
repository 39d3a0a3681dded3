* ============================================================================
* outmux.spice        glitch-free tap select and output buffer
* ============================================================================
.subckt outmux D2 D4 D8 SEL0 SEL1 OE OUT VDD VSS

* ----------------------------------------------------------------------------
* Slot clock
* ----------------------------------------------------------------------------
* The capture latches follow SEL and OE while D8 is high. The apply latches
* are written only while D2, D4 and D8 are all low, which is the last D2 low
* phase before D8 rises, so a tap changes over only while the old and new tap
* are low. The slot is decoded active low through an NMOS stack, so the new
* tap is enabled one inverter before the old one is disabled, both still low.
* D4 falls about when D2 rises, halfway through D8 low. d4x takes D4 through
* three inverters so that race cannot open the slot.
XK1   d8b   D8    VDD   VDD  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
XK2   d8b   D8    VSS   VSS  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XK3   d8d   d8b   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XK4   d8d   d8b   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XK5   d8e   d8d   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XK6   d8e   d8d   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XK7   d2b   D2    VDD   VDD  sg13_lv_pmos  w=2.4u  l=0.13u  ng=1
XK8   d2b   D2    VSS   VSS  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1
XK9   d4b   D4    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XK10  d4b   D4    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XK11  d4d   d4b   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XK12  d4d   d4b   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XK13  d4x   d4d   VDD   VDD  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
XK14  d4x   d4d   VSS   VSS  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1

XK15  slotb d2b   VDD   VDD  sg13_lv_pmos  w=2.4u  l=0.13u  ng=1
XK16  slotb d4x   VDD   VDD  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
XK17  slotb d8b   VDD   VDD  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
XK18  slotb d2b   ka    VSS  sg13_lv_nmos  w=4.0u  l=0.13u  ng=2
XK19  ka    d4x   kb    VSS  sg13_lv_nmos  w=4.0u  l=0.13u  ng=2
XK20  kb    d8b   VSS   VSS  sg13_lv_nmos  w=4.0u  l=0.13u  ng=2
XK21  slot  slotb VDD   VDD  sg13_lv_pmos  w=2.4u  l=0.13u  ng=1
XK22  slot  slotb VSS   VSS  sg13_lv_nmos  w=2.0u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Capture latches
* ----------------------------------------------------------------------------
* The capture gates open on D8 two inverters late, so a new SEL or OE cannot
* reach the apply latches before the slot has closed on the D2 rising edge.
XA1   c0    d8d   SEL0  VSS  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1
XA2   c0    d8e   SEL0  VDD  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XA3   c0b   c0    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XA4   c0b   c0    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA5   c0    c0b   VDD   VDD  sg13_lv_pmos  w=0.15u l=0.5u   ng=1   ; keeper, overdriven through the gate
XA6   c0    c0b   VSS   VSS  sg13_lv_nmos  w=0.15u l=0.5u   ng=1   ; keeper

XB1   c1    d8d   SEL1  VSS  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1
XB2   c1    d8e   SEL1  VDD  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XB3   c1b   c1    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XB4   c1b   c1    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XB5   c1    c1b   VDD   VDD  sg13_lv_pmos  w=0.15u l=0.5u   ng=1   ; keeper
XB6   c1    c1b   VSS   VSS  sg13_lv_nmos  w=0.15u l=0.5u   ng=1   ; keeper

XO1   co    d8d   OE    VSS  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1
XO2   co    d8e   OE    VDD  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XO3   cob   co    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XO4   cob   co    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XO5   co    cob   VDD   VDD  sg13_lv_pmos  w=0.15u l=0.5u   ng=1   ; keeper
XO6   co    cob   VSS   VSS  sg13_lv_nmos  w=0.15u l=0.5u   ng=1   ; keeper

* ----------------------------------------------------------------------------
* Tap decode, low for the tap to enable
* ----------------------------------------------------------------------------
* i2 = SEL0 or SEL1, i4 = not SEL0 or SEL1, i8 = not SEL1
XC1   i2    c0b   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XC2   i2    c1b   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XC3   i2    c0b   x2    VSS  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XC4   x2    c1b   VSS   VSS  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XC5   i4    c0    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XC6   i4    c1b   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XC7   i4    c0    x4    VSS  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XC8   x4    c1b   VSS   VSS  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Apply latches
* ----------------------------------------------------------------------------
* A clocked inverter with a clocked keeper, so nothing fights the write
* and e and its complement are driven at all times.
* enable 2
XE1   u2    i2    VDD   VDD  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
XE2   e2    slotb u2    VDD  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
XE3   e2    slot  v2    VSS  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XE4   v2    i2    VSS   VSS  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XE5   e2b   e2    VDD   VDD  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
XE6   e2b   e2    VSS   VSS  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XE7   y2    e2b   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XE8   e2    slot  y2    VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XE9   e2    slotb z2    VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XE10  z2    e2b   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* enable 4
XF1   u4    i4    VDD   VDD  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
XF2   e4    slotb u4    VDD  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
XF3   e4    slot  v4    VSS  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XF4   v4    i4    VSS   VSS  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XF5   e4b   e4    VDD   VDD  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
XF6   e4b   e4    VSS   VSS  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XF7   y4    e4b   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XF8   e4    slot  y4    VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XF9   e4    slotb z4    VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XF10  z4    e4b   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* enable 8
XG1   u8    c1b   VDD   VDD  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
XG2   e8    slotb u8    VDD  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
XG3   e8    slot  v8    VSS  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XG4   v8    c1b   VSS   VSS  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XG5   e8b   e8    VDD   VDD  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
XG6   e8b   e8    VSS   VSS  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XG7   y8    e8b   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XG8   e8    slot  y8    VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XG9   e8    slotb z8    VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XG10  z8    e8b   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* output enable
XH1   uo    cob   VDD   VDD  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
XH2   eo    slotb uo    VDD  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
XH3   eo    slot  vo    VSS  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XH4   vo    cob   VSS   VSS  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XH5   eob   eo    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1   ; drives the keeper only
XH6   eob   eo    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XH7   yo    eob   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XH8   eo    slot  yo    VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XH9   eo    slotb zo    VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XH10  zo    eob   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Tap mux
* ----------------------------------------------------------------------------
XT1   n     e2    D2    VSS  sg13_lv_nmos  w=1.0u  l=0.13u  ng=2
XT2   n     e2b   D2    VDD  sg13_lv_pmos  w=2.0u  l=0.13u  ng=2
XT3   n     e4    D4    VSS  sg13_lv_nmos  w=1.0u  l=0.13u  ng=2
XT4   n     e4b   D4    VDD  sg13_lv_pmos  w=2.0u  l=0.13u  ng=2
XT5   n     e8    D8    VSS  sg13_lv_nmos  w=1.0u  l=0.13u  ng=2
XT6   n     e8b   D8    VDD  sg13_lv_pmos  w=2.0u  l=0.13u  ng=2

* ----------------------------------------------------------------------------
* Output gate and driver
* ----------------------------------------------------------------------------
* The enable changes only in the slot, while n is low, so CLKOUT starts and
* stops on whole pulses. OE therefore acts only while the taps run, and
* until the first slot after the chain starts CLKOUT may toggle whatever OE
* is. The gate on n is kept small because n is driven through a pass gate.
XN1   nb    n     VDD   VDD  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
XN2   nb    eo    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1   ; holds nb only, eo moves with n low
XN3   nb    n     nn    VSS  sg13_lv_nmos  w=2.0u  l=0.13u  ng=1
XN4   nn    eo    VSS   VSS  sg13_lv_nmos  w=2.0u  l=0.13u  ng=1   ; in every rising edge, kept wide

* taper into 100 fF at 3.2 GHz
XD1   o1    nb    VDD   VDD  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
XD2   o1    nb    VSS   VSS  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
XD3   o2    o1    VDD   VDD  sg13_lv_pmos  w=5.0u  l=0.13u  ng=2
XD4   o2    o1    VSS   VSS  sg13_lv_nmos  w=2.5u  l=0.13u  ng=1
XD5   OUT   o2    VDD   VDD  sg13_lv_pmos  w=12.0u l=0.13u  ng=4
XD6   OUT   o2    VSS   VSS  sg13_lv_nmos  w=6.0u  l=0.13u  ng=2

.ends
