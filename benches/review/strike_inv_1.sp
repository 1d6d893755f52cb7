* 1 pC strike on the output of gorse_inv_1 driving four gorse_inv_1, extracted, tt
.lib cornerMOShv.lib mos_tt
.include ../../build/extracted/gorse_inv_1.spice
.temp 25
.option method=gear

Vdd vdd 0 3.3
Va a 0 0
X0 a y vdd 0 gorse_inv_1
X1 y l1 vdd 0 gorse_inv_1
X2 y l2 vdd 0 gorse_inv_1
X3 y l3 vdd 0 gorse_inv_1
X4 y l4 vdd 0 gorse_inv_1

* Double exponential from the high output to ground: rise 50 ps, fall 200 ps, 6.667 mA x 150 ps = 1 pC
Istrike y 0 EXP(0 6.6667m 100p 50p 100p 200p)

.control
set num_threads=1
tran 1p 3n
meas tran low_at when v(y)=1.65 fall=1
meas tran high_at when v(y)=1.65 rise=1
let width_ps = (high_at - low_at) * 1e12
print width_ps
.endc
.end
