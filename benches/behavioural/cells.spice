* ============================================================================
* cells.spice        behavioural stand-ins for closing the loop first
* ============================================================================
* Behavioural models, not product circuits. They carry the ports of the
* transistor cells so that spice/pll.spice runs on them unchanged. No signoff
* bench includes this file.

* ----------------------------------------------------------------------------
* bias: fixed currents
* ----------------------------------------------------------------------------
.subckt bias EN IBCP IBAMP IBVCO IBBUF VDD VSS
rcp  IBCP  VSS 10k
ramp IBAMP VSS 10k
rvco IBVCO VSS 10k
rbuf IBBUF VSS 10k
.ends bias

* ----------------------------------------------------------------------------
* pfd: two reset flops, 150 ps reset delay, HOLD forces reset
* ----------------------------------------------------------------------------
.subckt pfd REF FB HOLD UP UPB DN DNB VDD VSS
aadc  [REF FB HOLD] [dref dfb dhold] adc
aone  one  tiehi
aup   one dref NULL rst dup NULL ff
adn   one dfb  NULL rst ddn NULL ff
aand  [dup ddn] both and
aor   [both dhold] rstn or
adel  rstn rst delay
ainv1 dup dupb inv
ainv2 ddn ddnb inv
adac  [dup dupb ddn ddnb] [UP UPB DN DNB] dac
.model adc   adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dac   dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model tiehi d_pullup
.model ff    d_dff(clk_delay=10p set_delay=10p reset_delay=10p)
.model and   d_and(rise_delay=10p fall_delay=10p)
.model or    d_or(rise_delay=10p fall_delay=10p)
.model delay d_buffer(rise_delay=130p fall_delay=10p)
.model inv   d_inverter(rise_delay=1p fall_delay=1p)
.ends pfd

* ----------------------------------------------------------------------------
* cp: ideal steered currents, 75 uA
* ----------------------------------------------------------------------------
.subckt cp UP UPB DN DNB OUT ICP0 ICP1 IBCP IBAMP VDD VSS
bout VSS OUT i = 75u*(0.5+0.5*tanh((v(UP)-0.6)*40)) - 75u*(0.5+0.5*tanh((v(DN)-0.6)*40))
.ends cp

.subckt cpamp INP OUT IB VDD VSS
.ends cpamp

* ----------------------------------------------------------------------------
* lpf: plain R, C1, C2
* ----------------------------------------------------------------------------
.subckt lpf VCTRL VSS
r1  VCTRL nc1 17.5k
c1  nc1   VSS 9.1p
c2  VCTRL VSS 0.41p
.ends lpf

.subckt vhold VCTRL HOLD VDD VSS
.ends vhold

* ----------------------------------------------------------------------------
* phflag: PHOK held low, the stand-in loop is not judged on phase
* ----------------------------------------------------------------------------
.subckt phflag UP DN HOLD PHOK VDD VSS
rlow  PHOK VSS 10k
.ends phflag

* ----------------------------------------------------------------------------
* vco and coil: phase integrator driving a sine tank voltage
* ----------------------------------------------------------------------------
.subckt vco TP TN VCTRL B0 B1 B2 IBVCO VDD VSS
bfreq VSS phase i = time > 0 ? 6.4e9 + 650e6*(v(VCTRL)-0.575) : 0
cph   phase VSS 1
rph   phase VSS 1e15
btp   TP VSS v = 0.6 + 0.4*cos(6.283185307*v(phase))
btn   TN VSS v = 0.6 - 0.4*cos(6.283185307*v(phase))
.ends vco

.subckt coil A B VSS
.ends coil

* ----------------------------------------------------------------------------
* dividers and mux: XSPICE flops
* ----------------------------------------------------------------------------
.subckt divchain INP INN D2 D4 D8 VDD VSS
bck  ck VSS v = 0.6 + 0.6*tanh((v(INP)-v(INN))*20)
aadc [ck] [dck] adc
aone one hi
a1 one dck NULL NULL q1 NULL ff
a2 one q1  NULL NULL q2 NULL ff
a3 one q2  NULL NULL q3 NULL ff
adac [q1 q2 q3] [D2 D4 D8] dac
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model ff  d_tff(clk_delay=20p set_delay=10p reset_delay=10p)
.model hi  d_pullup
.ends divchain

.subckt div4 CK Q VDD VSS
aadc [CK] [dck] adc
aone one hi
a1 one dck NULL NULL q1 NULL ff
a2 one q1  NULL NULL q2 NULL ff
adac [q2] [Q] dac
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model ff  d_tff(clk_delay=50p set_delay=10p reset_delay=10p)
.model hi  d_pullup
.ends div4

.subckt div2 CK Q VDD VSS
aadc [CK] [dck] adc
aone one hi
a1 one dck NULL NULL q1 NULL ff
adac [q1] [Q] dac
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model ff  d_tff(clk_delay=50p set_delay=10p reset_delay=10p)
.model hi  d_pullup
.ends div2

.subckt outmux D2 D4 D8 SEL0 SEL1 OE OUT VDD VSS
rout D2 OUT 1k
.ends outmux
