.subckt tileclk_analog vdd vss en clk_en ref c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 clk_out
+ sa sb sc pe0 pe1 pl0 pl1 ke0 ke1 ke2 ke3 ke4 kl0 kl1 kl2 kl3 kl4

Xcore vdd vss en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 ta tb tc dco_core
Xclock vdd vss tc clk_en clk_out clock_buffer

* phase count
Xpre vdd vss ta pre0 pre1 prescaler
Xcount vdd vss pre1 k0 k1 k2 k3 k4 ripple_counter

* reference and late edges
* kit cell pins are A VDD VSS Y
Xrefbuf ref vdd vss refb BUFx2_ASAP7_75t_L
Xdelay vdd vss refb late_p late_c delay_line

* early samples
Xsa vdd vss refb ta sa sample_flop
Xsb vdd vss refb tb sb sample_flop
Xsc vdd vss refb tc sc sample_flop
Xpe0 vdd vss refb pre0 pe0 sample_flop
Xpe1 vdd vss refb pre1 pe1 sample_flop
Xke0 vdd vss refb k0 ke0 sample_flop
Xke1 vdd vss refb k1 ke1 sample_flop
Xke2 vdd vss refb k2 ke2 sample_flop
Xke3 vdd vss refb k3 ke3 sample_flop
Xke4 vdd vss refb k4 ke4 sample_flop

* late samples
Xpl0 vdd vss late_p pre0 pl0 sample_flop
Xpl1 vdd vss late_p pre1 pl1 sample_flop
Xkl0 vdd vss late_c k0 kl0 sample_flop
Xkl1 vdd vss late_c k1 kl1 sample_flop
Xkl2 vdd vss late_c k2 kl2 sample_flop
Xkl3 vdd vss late_c k3 kl3 sample_flop
Xkl4 vdd vss late_c k4 kl4 sample_flop

* wire load
Cw_ta ta vss {0.15f*cap_scale*wire_scale}
Cw_tb tb vss {0.15f*cap_scale*wire_scale}
Cw_tc tc vss {0.15f*cap_scale*wire_scale}
Cw_pre0 pre0 vss {0.15f*cap_scale*wire_scale}
Cw_pre1 pre1 vss {0.15f*cap_scale*wire_scale}
Cw_k0 k0 vss {0.15f*cap_scale*wire_scale}
Cw_k1 k1 vss {0.15f*cap_scale*wire_scale}
Cw_k2 k2 vss {0.15f*cap_scale*wire_scale}
Cw_k3 k3 vss {0.15f*cap_scale*wire_scale}
Cw_k4 k4 vss {0.15f*cap_scale*wire_scale}
Cw_refb refb vss {0.15f*cap_scale*wire_scale}
Cw_late_p late_p vss {0.15f*cap_scale*wire_scale}
Cw_late_c late_c vss {0.15f*cap_scale*wire_scale}
.ends tileclk_analog
