* gorse_dfrq_1 with one clock pulse of a given width and level, and the level Q ends at
.lib cornerMOShv.lib mos_tt
.include gorse_dfrq_1.spice
.include point.sp
.temp 25

* A first clock pulse stores the opposite of the value under test, D then moves to that value while CLK
* is at the level before the pulse, and the pulse (high = 1 or 0) of the given width follows
Vdd vdd 0 {vdd}
Vreset reset_b 0 PWL(0 0 0.5n 0 {0.5n + ramp} {vdd})
Vd d 0 PWL(0 0 1.5n 0 {1.5n + ramp} {vdd * (1 - stored)} 5.5n {vdd * (1 - stored)} {5.5n + ramp} {vdd * stored})
Vclk clk 0 PWL(0 0 2.5n 0 {2.5n + ramp} {vdd} 3.5n {vdd} {3.5n + ramp} 0 4.5n 0 {4.5n + ramp} {vdd * (1 - high)}
+ 6.5n {vdd * (1 - high)} {6.5n + ramp} {vdd * high} {6.5n + width} {vdd * high} {6.5n + width + ramp} {vdd * (1 - high)})
X0 d clk reset_b q vdd 0 gorse_dfrq_1
Cload q 0 {load}

* Steps of 10 ps gave the levels of 1 ps steps at the tabled widths and at half of them. The stop lies
* off the lattice of whole steps after the source corners, where ngspice can give up a few ulps short of it
.tran 10p 9.50707n
.meas tran q_end find v(q) at=9.5n
.include runs.sp
.end
