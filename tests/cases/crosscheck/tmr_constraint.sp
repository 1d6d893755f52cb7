* gorse_tmrdfrq_1 with one clock edge timed against D or against its resets, and the level Q ends at
.lib cornerMOShv.lib mos_tt
.include gorse_tmrdfrq_1.spice
.include point.sp
.temp 25

* The three resets share one source, as the bank's trees switch together
Vdd vdd 0 {vdd}
Vreset reset_b 0 PWL(0 0 {release - ramp / 2} 0 {release + ramp / 2} {vdd})
Vd d 0 PWL(0 {vdd * d_from} {d_at - ramp / 2} {vdd * d_from} {d_at + ramp / 2} {vdd * (1 - d_from)})
Vclk clk 0 PWL(0 0 {clock - ramp / 2} 0 {clock + ramp / 2} {vdd})
X0 d clk reset_b reset_b reset_b q vdd 0 gorse_tmrdfrq_1
Cload q 0 {load}

* Steps of 10 ps gave the levels of 1 ps steps at the tabled separations and one bisection step short of them
.tran 10p 7n
.meas tran q_end find v(q) at=7n
.include runs.sp
.end
