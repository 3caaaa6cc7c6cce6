tileclk closed loop on transistors, from a preset code 2% below 4 GHz
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 res_scale=1.0 cap_scale=1.0 wire_scale=1.0
.include ../spice/bias_mirror.sp
.include ../spice/dco.sp
.include ../spice/tap_buffer.sp
.include ../spice/prescaler.sp
.include ../spice/ripple_counter.sp
.include ../spice/sample_flop.sp
.include ../spice/delay_line.sp
.include ../spice/clock_buffer.sp
.include ../build/loop/BUFx2_ASAP7_75t_L.sp
.include ../spice/dco_core.sp
.include ../spice/tileclk_analog.sp

* The block above is the typical corner for a run by hand (make loop-deck, then
* ngspice ../../bench/loop.sp in build/loop). bench/loop.py puts each corner's
* models, parameters and cells in its place.
* ctrl.vvp is tileclk_cosim compiled by iverilog -g2012 -s tileclk_cosim from rtl/*.sv, with the
* preset coarse and fine codes as -Ptileclk_cosim.PRESET_COARSE= and PRESET_FINE= parameters.

* supplies: analog blocks and clock buffer on vdd, code-line buffers on vdig
* The code-line buffers come up with a 0.2 ns supply ramp. With vdig on at once
* the fine-line drivers switch from the uic state 20 ps in, and the fast corner's
* time step collapses there.
vdd vdd 0 {vdd}
vdig vdig 0 pwl(0 0 0.2n {vdd})

* reference through its source impedance, first edge at 1 ns
vrefsrc refsrc 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
rref refsrc ref 500
cw_ref ref 0 {0.15f*cap_scale*wire_scale}

* reset released between reference edges 1 and 2
vrst rst 0 pwl(0 0 7.01n 0 7.03n {vdd})

* preset
* While reset is asserted the logic holds the bias on and the preset codes on
* the lines. The controller takes the preset at reference edge 4 (cycle 0) and
* moves the code first after edge 7, so the ring runs at the preset code for
* seven reference cycles before the filter starts.
xanalog vdd 0 en clk_en ref c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 clk_out
+ sa sb sc pe0 pe1 pl0 pl1 ke0 ke1 ke2 ke3 ke4 kl0 kl1 kl2 kl3 kl4 tileclk_analog
cload clk_out 0 200f

* logic
* Vectors are listed from the top bit of the Verilog port down. The spare bit
* din[10] is tied to ground.
abridge_in [rst ref sa sb sc pe1 pe0 pl1 pl0 0 ke4 ke3 ke2 ke1 ke0 kl4 kl3 kl2 kl1 kl0]
+ [drst dref dsa dsb dsc dpe1 dpe0 dpl1 dpl0 d0 dke4 dke3 dke2 dke1 dke0 dkl4 dkl3 dkl2 dkl1 dkl0] sample_bridge
.model sample_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
actrl [drst dref dsa dsb dsc dpe1 dpe0 dpl1 dpl0 d0 dke4 dke3 dke2 dke1 dke0 dkl4 dkl3 dkl2 dkl1 dkl0]
+ [qen qclk_en qc5 qc4 qc3 qc2 qc1 qc0 qf7 qf6 qf5 qf4 qf3 qf2 qf1 qf0] null ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay=10e-12
abridge_out [qen qclk_en qc5 qc4 qc3 qc2 qc1 qc0 qf7 qf6 qf5 qf4 qf3 qf2 qf1 qf0]
+ [ven vclk_en vc5 vc4 vc3 vc2 vc1 vc0 vf7 vf6 vf5 vf4 vf3 vf2 vf1 vf0] code_bridge
.model code_bridge dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p input_load=1f

* code lines through kit buffers (pins A VDD VSS Y), each with its wire load
xbuf_en ven vdig 0 en BUFx2_ASAP7_75t_L
xbuf_clk_en vclk_en vdig 0 clk_en BUFx2_ASAP7_75t_L
xbuf_c5 vc5 vdig 0 c5 BUFx2_ASAP7_75t_L
xbuf_c4 vc4 vdig 0 c4 BUFx2_ASAP7_75t_L
xbuf_c3 vc3 vdig 0 c3 BUFx2_ASAP7_75t_L
xbuf_c2 vc2 vdig 0 c2 BUFx2_ASAP7_75t_L
xbuf_c1 vc1 vdig 0 c1 BUFx2_ASAP7_75t_L
xbuf_c0 vc0 vdig 0 c0 BUFx2_ASAP7_75t_L
xbuf_f7 vf7 vdig 0 f7 BUFx2_ASAP7_75t_L
xbuf_f6 vf6 vdig 0 f6 BUFx2_ASAP7_75t_L
xbuf_f5 vf5 vdig 0 f5 BUFx2_ASAP7_75t_L
xbuf_f4 vf4 vdig 0 f4 BUFx2_ASAP7_75t_L
xbuf_f3 vf3 vdig 0 f3 BUFx2_ASAP7_75t_L
xbuf_f2 vf2 vdig 0 f2 BUFx2_ASAP7_75t_L
xbuf_f1 vf1 vdig 0 f1 BUFx2_ASAP7_75t_L
xbuf_f0 vf0 vdig 0 f0 BUFx2_ASAP7_75t_L
cw_en en 0 {0.15f*cap_scale*wire_scale}
cw_clk_en clk_en 0 {0.15f*cap_scale*wire_scale}
cw_c5 c5 0 {0.15f*cap_scale*wire_scale}
cw_c4 c4 0 {0.15f*cap_scale*wire_scale}
cw_c3 c3 0 {0.15f*cap_scale*wire_scale}
cw_c2 c2 0 {0.15f*cap_scale*wire_scale}
cw_c1 c1 0 {0.15f*cap_scale*wire_scale}
cw_c0 c0 0 {0.15f*cap_scale*wire_scale}
cw_f7 f7 0 {0.15f*cap_scale*wire_scale}
cw_f6 f6 0 {0.15f*cap_scale*wire_scale}
cw_f5 f5 0 {0.15f*cap_scale*wire_scale}
cw_f4 f4 0 {0.15f*cap_scale*wire_scale}
cw_f3 f3 0 {0.15f*cap_scale*wire_scale}
cw_f2 f2 0 {0.15f*cap_scale*wire_scale}
cw_f1 f1 0 {0.15f*cap_scale*wire_scale}
cw_f0 f0 0 {0.15f*cap_scale*wire_scale}

* start
* A ring between the logic bridges has no operating point that converges, so
* the run starts from .ic on the ring nodes. A 5 ps step collapses at the fast
* corner 0.7 ns after the bias turns on, and 4 ps does not. Gear integration is
* used because trap collapsed at the first code change (29 ns) at the typical
* corner once the clock gate had its latch. At the fast corner gear at 4 ps
* collapses at a fine-code change, so the bench runs it at 3 ps. With the plate
* bleeds, gear at 3 ps collapsed there again (57 ns); with a 1 Gohm shunt on
* every node (0.7 nA at full supply) it ran on. Nodes without a dc path, such as
* the copy plates behind open coarse switches, are the likely cause, not shown.
* Trap at 4 ps still collapses with the shunt, at 53 ns at the typical corner
* and 0.43 ns at the fast corner.
.ic v(xanalog.xcore.a)=0 v(xanalog.xcore.b)={vdd} v(xanalog.xcore.c)=0
.options method=gear rshunt=1e9
.save v(ref) v(clk_out) i(vdd) v(en) v(clk_en) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(f7) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(xanalog.ta) v(xanalog.refb)

* power over cycles 32 to 40, that is reference edges 36 to 45
.control
tran 4p 181.51n 0 4p uic
meas tran supply_current avg i(vdd) from=145.01n to=181.01n
print supply_current
wrdata loop.txt v(ref) v(clk_out) v(en) v(clk_en) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(f7) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(xanalog.ta) v(xanalog.refb)
.endc
.end
