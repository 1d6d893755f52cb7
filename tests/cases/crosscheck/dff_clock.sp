* gorse_dfrq_1 clock to Q delay and the supply energy of a rising Q, by .meas
.lib cornerMOShv.lib mos_tt
.include gorse_dfrq_1.spice
.include point.sp
.temp 25

Vdd vdd 0 {vdd}
Vreset reset_b 0 PWL(0 0 0.5n 0 0.6n {vdd})
Vd d 0 PWL(0 0 1.5n 0 1.6n {vdd})
Vclk clk 0 PWL(0 0 3n 0 {3n + ramp} {vdd})
X0 d clk reset_b q vdd 0 gorse_dfrq_1
Cload q 0 {load}

* Steps of 5 ps moved the delay and the supply charge by under 0.1 % from those of 1 ps steps
.tran 5p 8n
.meas tran rise_delay trig v(clk) val={vdd/2} rise=1 targ v(q) val={vdd/2} rise=1
.meas tran supply_charge integ i(Vdd) from=3n to=8n
.meas tran q_end find v(q) at=8n
.include runs.sp
.end
