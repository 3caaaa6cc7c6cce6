dco_core at one code under threshold mismatch

* typical corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 res_scale=1.0 cap_scale=1.0 wire_scale=1.0
.include ../spice/bias_mirror.sp
.include ../spice/dco.sp
.include ../spice/tap_buffer.sp
.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
.endc

.include ../spice/dco_core.sp

.param coarse=7 fine=0
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

* supply, enable and code lines through about the output resistance of a kit BUFx2
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k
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
Vf0 f0_drive 0 {vdd*bit(fine, 0)}
Vf1 f1_drive 0 {vdd*bit(fine, 1)}
Vf2 f2_drive 0 {vdd*bit(fine, 2)}
Vf3 f3_drive 0 {vdd*bit(fine, 3)}
Vf4 f4_drive 0 {vdd*bit(fine, 4)}
Vf5 f5_drive 0 {vdd*bit(fine, 5)}
Vf6 f6_drive 0 {vdd*bit(fine, 6)}
Vf7 f7_drive 0 {vdd*bit(fine, 7)}
Rf0 f0_drive f0 1k
Rf1 f1_drive f1 1k
Rf2 f2_drive f2 1k
Rf3 f3_drive f3 1k
Rf4 f4_drive f4 1k
Rf5 f5_drive f5 1k
Rf6 f6_drive f6 1k
Rf7 f7_drive f7 1k

* taps loaded by about two kit INVx2 inputs each
Xcore vdd 0 en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 ta tb tc dco_core
Cload_ta ta 0 2f
Cload_tb tb 0 2f
Cload_tc tc 0 2f

* the ring starts from a fixed state, as in the dco bench
.ic v(xcore.a)=0 v(xcore.b)={vdd} v(xcore.c)=0

.control
tran 2.6p 3.4n 0 2.6p uic
wrdata code.dat v(ta)
.endc
.end
