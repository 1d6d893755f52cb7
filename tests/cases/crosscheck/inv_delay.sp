* gorse_inv_1 delay and output slew at one grid point, by .meas
.lib cornerMOShv.lib mos_tt
.include gorse_inv_1.spice
.include point.sp
.temp 25

Vdd vdd 0 {vdd}
Va a 0 PWL(0 0 1n 0 {1n + ramp} {vdd} 6n {vdd} {6n + ramp} 0)
X0 a y vdd 0 gorse_inv_1
Cload y 0 {load}

.tran 0.5p 12n
.meas tran fall_delay trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran rise_delay trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.meas tran fall_slew trig v(y) val={0.8*vdd} fall=1 targ v(y) val={0.2*vdd} fall=1
.meas tran rise_slew trig v(y) val={0.2*vdd} rise=1 targ v(y) val={0.8*vdd} rise=1
.include runs.sp
.end
