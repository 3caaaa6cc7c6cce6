clock_buffer from ring node c through its tap buffer into the 200 fF tile clock load
.param period=250p edge=40p source_ohms=1k

* supplies, the clock buffer on its own for its power
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* ring node c at 4 GHz, a 40 ps edge through the stage's output resistance
Vring ring_drive 0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
Rring ring_drive c {source_ohms}
Xtapc vdd 0 c tc tap_buffer

* tap c also feeds its sample flop, with the reference held low
Rref 0 refb 1k
Xsc vdd 0 refb tc sc sample_flop

* clock gate enabled, as from a kit buffer
Ven en_drive 0 {vdd}
Ren en_drive clk_en 1k
Xclock vbuf 0 tc clk_en clk_out clock_buffer
Cload clk_out 0 200f

* wire load
Cw_c c 0 {0.15f*cap_scale*wire_scale}
Cw_tc tc 0 {0.15f*cap_scale*wire_scale}
Cw_refb refb 0 {0.15f*cap_scale*wire_scale}
Cw_clk_en clk_en 0 {0.15f*cap_scale*wire_scale}

* eight periods after eight to settle, measured by bench/clock_buffer.py
.control
tran 0.5p 4n
wrdata clock_buffer.dat v(clk_out) i(vbuf)
.endc

.end
