tileclk ring noise currents at sampled points of its cycle
@CORNER@
.include @CORE@

* bench/noise.py fills in the corner block above, the code lines and the runs.
vdd vdd 0 {vdd}
ren vdd en 1k
@CODE@
xcore vdd 0 en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 ta tb tc dco_core
cload_ta ta 0 2f
cload_tb tb 0 2f
cload_tc tc 0 2f

* held nodes
* Every ring node, both bias nodes and the tap outputs are held at the voltages
* of one point of the cycle, so each device sits at its bias of that point. The
* internal nodes of the stages settle to their dc point. A 0 V source in series
* with the level carries the node's noise current, and a 1 ohm CCVS turns it
* into the output voltage of the noise run.
@HOLDS@

* input of the noise runs, which only their input-referred figures use
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

* Newton from a cold start fails on this deck, and gmin stepping then meets a
* singular matrix at the unused thermal node of some off switches (shmod=0).
* At ff the first Newton try meets it too. Source stepping alone converges at
* every point tried, and three times faster, so both are skipped.
.options gminsteps=0 noopiter

* KLU is never set: it breaks .noise. The log must show SPARSE.
.control
set sqrnoise
set wr_vecnames
set wr_singlescale
@RUNS@
.endc
.end
