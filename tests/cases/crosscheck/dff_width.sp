* gorse_dfrq_1 with one clock pulse of a given width, and the level Q ends at
.lib cornerMOShv.lib mos_tt
.include gorse_dfrq_1.spice
.include point.sp
.temp 25

Vdd vdd 0 {vdd}
Vreset reset_b 0 PWL(0 0 0.5n 0 0.6n {vdd})
Vd d 0 PWL(0 0 1.5n 0 1.6n {vdd})
Vclk clk 0 PWL(0 0 3n 0 {3n + ramp} {vdd} {3n + width} {vdd} {3n + width + ramp} 0)
X0 d clk reset_b q vdd 0 gorse_dfrq_1
Cload q 0 {load}

* Steps of 10 ps gave the levels of 1 ps steps at the tabled width and one bisection step short of it
.tran 10p 5n
.meas tran q_end find v(q) at=5n
.include runs.sp
.end
