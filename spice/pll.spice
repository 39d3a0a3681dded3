* ============================================================================
* pll.spice        anchorclock synthesizer top level
* ============================================================================
.subckt pll REF EN HOLD B0 B1 B2 ICP0 ICP1 SEL0 SEL1 OE CLKOUT CLK100 FBH PHOK VDD VSS

* bias
xbias   EN ibcp ibamp ibvco ibbuf VDD VSS                bias

* detector, pump, filter
xpfd    REF fb HOLD up upb dn dnb VDD VSS                pfd
xcp     up upb dn dnb vctrl ICP0 ICP1 ibcp ibamp VDD VSS cp
xlpf    vctrl VSS                                        lpf
xvhold  vctrl HOLD VDD VSS                               vhold

* phase-lock flag
xflag   up dn HOLD PHOK VDD VSS                          phflag

* oscillator
xvco    tp tn vctrl B0 B1 B2 ibvco VDD VSS               vco
xcoil   tp tn VSS                                        coil

* dividers
xdiv    tp tn d2 d4 d8 VDD VSS                           divchain
xdiv4   d8 fb VDD VSS                                    div4
xdivref REF CLK100 VDD VSS                               div2
xdivfb  fb FBH VDD VSS                                   div2

* output
xmux    d2 d4 d8 SEL0 SEL1 OE CLKOUT VDD VSS             outmux

* wire loads
cwvctrl vctrl VSS 8f        ; pump and filter to the varactors
cwup    up    VSS 2f
cwupb   upb   VSS 2f
cwdn    dn    VSS 2f
cwdnb   dnb   VSS 2f
cwphok  PHOK  VSS 4f        ; flag to the logic
cwfb    fb    VSS 6f        ; div4 back to the detector and div2
cwtp    tp    VSS 6f        ; tank to coil and divider input
cwtn    tn    VSS 6f
cwd2    d2    VSS 4f        ; taps to the output mux
cwd4    d4    VSS 4f
cwd8    d8    VSS 6f        ; also to div4
cwibcp  ibcp  VSS 4f        ; bias lines
cwibamp ibamp VSS 4f
cwibvco ibvco VSS 6f
.ends pll
