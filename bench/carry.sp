dco_core fine code stepped across a carry and back, fine lines through kit buffers

* typical corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 res_scale=1.0 cap_scale=1.0 wire_scale=1.0
.include ../spice/bias_mirror.sp
.include ../spice/dco.sp
.include ../spice/tap_buffer.sp
* kit BUFx2_ASAP7_75t_L as in its schematic netlist, devices named N for the OSDI model
.subckt BUFx2_ASAP7_75t_L A VDD VSS Y
N3 Y AN VSS VSS nmos_lvt l=20n nfin=6
N2 AN A VSS VSS nmos_lvt l=20n nfin=2
N0 Y AN VDD VDD pmos_lvt l=20n nfin=6
N1 AN A VDD VDD pmos_lvt l=20n nfin=2
.ends
.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
.endc

.include ../spice/dco_core.sp

* code and times
.param coarse=8 first=127 second=128
.param up=5n down=8n stop=11n edge=20p
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

* supplies, kit buffers on their own
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* coarse code, static
Vc0 c0_drive 0 {vdd*bit(coarse, 0)}
Vc1 c1_drive 0 {vdd*bit(coarse, 1)}
Vc2 c2_drive 0 {vdd*bit(coarse, 2)}
Vc3 c3_drive 0 {vdd*bit(coarse, 3)}
Vc4 c4_drive 0 {vdd*bit(coarse, 4)}
Vc5 c5_drive 0 {vdd*bit(coarse, 5)}
Rc0 c0_drive c0 1k
Rc1 c1_drive c1 1k
Rc2 c2_drive c2 1k
Rc3 c3_drive c3 1k
Rc4 c4_drive c4 1k
Rc5 c5_drive c5 1k

* fine code, first to second at up and back at down, through kit buffers
Vf0 f0_drive 0 pwl(0 {vdd*bit(first, 0)} {up} {vdd*bit(first, 0)} {up + edge} {vdd*bit(second, 0)} {down} {vdd*bit(second, 0)} {down + edge} {vdd*bit(first, 0)})
Vf1 f1_drive 0 pwl(0 {vdd*bit(first, 1)} {up} {vdd*bit(first, 1)} {up + edge} {vdd*bit(second, 1)} {down} {vdd*bit(second, 1)} {down + edge} {vdd*bit(first, 1)})
Vf2 f2_drive 0 pwl(0 {vdd*bit(first, 2)} {up} {vdd*bit(first, 2)} {up + edge} {vdd*bit(second, 2)} {down} {vdd*bit(second, 2)} {down + edge} {vdd*bit(first, 2)})
Vf3 f3_drive 0 pwl(0 {vdd*bit(first, 3)} {up} {vdd*bit(first, 3)} {up + edge} {vdd*bit(second, 3)} {down} {vdd*bit(second, 3)} {down + edge} {vdd*bit(first, 3)})
Vf4 f4_drive 0 pwl(0 {vdd*bit(first, 4)} {up} {vdd*bit(first, 4)} {up + edge} {vdd*bit(second, 4)} {down} {vdd*bit(second, 4)} {down + edge} {vdd*bit(first, 4)})
Vf5 f5_drive 0 pwl(0 {vdd*bit(first, 5)} {up} {vdd*bit(first, 5)} {up + edge} {vdd*bit(second, 5)} {down} {vdd*bit(second, 5)} {down + edge} {vdd*bit(first, 5)})
Vf6 f6_drive 0 pwl(0 {vdd*bit(first, 6)} {up} {vdd*bit(first, 6)} {up + edge} {vdd*bit(second, 6)} {down} {vdd*bit(second, 6)} {down + edge} {vdd*bit(first, 6)})
Vf7 f7_drive 0 pwl(0 {vdd*bit(first, 7)} {up} {vdd*bit(first, 7)} {up + edge} {vdd*bit(second, 7)} {down} {vdd*bit(second, 7)} {down + edge} {vdd*bit(first, 7)})
Rf0 f0_drive f0_in 1k
Rf1 f1_drive f1_in 1k
Rf2 f2_drive f2_in 1k
Rf3 f3_drive f3_in 1k
Rf4 f4_drive f4_in 1k
Rf5 f5_drive f5_in 1k
Rf6 f6_drive f6_in 1k
Rf7 f7_drive f7_in 1k
Xbf0 f0_in vdig 0 f0 BUFx2_ASAP7_75t_L
Xbf1 f1_in vdig 0 f1 BUFx2_ASAP7_75t_L
Xbf2 f2_in vdig 0 f2 BUFx2_ASAP7_75t_L
Xbf3 f3_in vdig 0 f3 BUFx2_ASAP7_75t_L
Xbf4 f4_in vdig 0 f4 BUFx2_ASAP7_75t_L
Xbf5 f5_in vdig 0 f5 BUFx2_ASAP7_75t_L
Xbf6 f6_in vdig 0 f6 BUFx2_ASAP7_75t_L
Xbf7 f7_in vdig 0 f7 BUFx2_ASAP7_75t_L
Cw_f0 f0 0 {0.15f*cap_scale*wire_scale}
Cw_f1 f1 0 {0.15f*cap_scale*wire_scale}
Cw_f2 f2 0 {0.15f*cap_scale*wire_scale}
Cw_f3 f3 0 {0.15f*cap_scale*wire_scale}
Cw_f4 f4 0 {0.15f*cap_scale*wire_scale}
Cw_f5 f5 0 {0.15f*cap_scale*wire_scale}
Cw_f6 f6 0 {0.15f*cap_scale*wire_scale}
Cw_f7 f7 0 {0.15f*cap_scale*wire_scale}

* dco with its taps loaded by about two kit INVx2 inputs each
Xcore vdd 0 en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 ta tb tc dco_core
Cload_ta ta 0 2f
Cload_tb tb 0 2f
Cload_tc tc 0 2f

* the ring has no operating point to start from
.ic v(xcore.a)=0 v(xcore.b)={vdd} v(xcore.c)=0
.options method=trap reltol=1e-4
.tran 1p {stop} 0 1p uic

.control
run
wrdata carry.dat v(ta) v(xcore.xring.fn0) v(xcore.xring.fn1) v(xcore.xring.fn2) v(xcore.xring.fn3) v(xcore.xring.fn4) v(xcore.xring.fn5) v(xcore.xring.fn6) v(xcore.xring.fn7)
.endc
.end
