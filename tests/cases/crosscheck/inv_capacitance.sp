* gorse_inv_1 input capacitance as charge over swing, by .meas
.lib cornerMOShv.lib mos_tt
.include gorse_inv_1.spice
.include point.sp
.temp 25

Vdd vdd 0 {vdd}
Va a 0 PWL(0 0 1n 0 {1n + ramp} {vdd} 6n {vdd} {6n + ramp} 0)
X0 a y vdd 0 gorse_inv_1
Cload y 0 {load}

.tran 0.5p 12n
.meas tran rise_charge integ i(va) from=0.5n to=5.5n
.meas tran fall_charge integ i(va) from=5.5n to=11.5n
.include runs.sp
.end
