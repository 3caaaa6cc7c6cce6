tileclk ring under charge kicks, for its impulse sensitivity
@CORNER@
.include @CORE@

* bench/noise.py fills in the corner block above, the code lines and the kicks.
* Code lines and the enable come through 1 kohm, as from a kit buffer, and each
* tap carries 2 fF, as two kit inverter inputs with their wire.
vdd vdd 0 {vdd}
ren vdd en 1k
@CODE@
xcore vdd 0 en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 ta tb tc dco_core
cload_ta ta 0 2f
cload_tb tb 0 2f
cload_tc tc 0 2f

* kicks
* Each kick is a current pulse with 5 ps edges into one node of the ring. A run
* without kicks gives the operating point and the sampled period.
@KICKS@

* trap at 2 ps at most, about 125 steps a period at 4 GHz
.ic v(xcore.a)=0 v(xcore.b)={vdd} v(xcore.c)=0
.control
tran @STEP@ @STOP@ @START@ @STEP@ uic
wrdata @OUT@ v(xcore.a) v(xcore.b) v(xcore.c) v(xcore.nbias) v(xcore.pbias) v(ta) v(tb) v(tc)
.endc
.end
