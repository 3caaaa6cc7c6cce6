clock_buffer from ring node c through its tap buffer into the 200 fF tile clock load

.param vdd=0.7 cap_scale=1.0 wire_scale=1.0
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

* eight periods after eight to settle; a 20 to 80% edge is timed from a crossing
* after 2 ns, and when that crossing fell inside an edge the next edge is taken
.control
tran 0.5p 4n
let half = v(vbuf)[0]/2
let low = 0.2*v(vbuf)[0]
let high = 0.8*v(vbuf)[0]
meas tran rise1 when v(clk_out)=$&half rise=1 td=2n
meas tran rise2 when v(clk_out)=$&half rise=2 td=2n
meas tran fall1 when v(clk_out)=$&half fall=1 td=2n
meas tran fall2 when v(clk_out)=$&half fall=2 td=2n
meas tran low_rise1 when v(clk_out)=$&low rise=1 td=2n
meas tran high_rise1 when v(clk_out)=$&high rise=1 td=2n
meas tran high_rise2 when v(clk_out)=$&high rise=2 td=2n
meas tran high_fall1 when v(clk_out)=$&high fall=1 td=2n
meas tran low_fall1 when v(clk_out)=$&low fall=1 td=2n
meas tran low_fall2 when v(clk_out)=$&low fall=2 td=2n
meas tran ibuf avg i(vbuf) from=2n to=4n

let period_ps = 1e12*(rise2 - rise1)
let high_ps = 1e12*(fall1 - rise1)
if high_ps < 0
  let high_ps = 1e12*(fall2 - rise1)
end
let rise_ps = 1e12*(high_rise1 - low_rise1)
if rise_ps < 0
  let rise_ps = 1e12*(high_rise2 - low_rise1)
end
let fall_ps = 1e12*(low_fall1 - high_fall1)
if fall_ps < 0
  let fall_ps = 1e12*(low_fall2 - high_fall1)
end
let duty_pct = 100*high_ps/period_ps
let power_mw = -1e3*ibuf*v(vbuf)[0]
print period_ps duty_pct rise_ps fall_ps power_mw
.endc

.end
