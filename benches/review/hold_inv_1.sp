* Restoring current of gorse_inv_1, output held at VDD/2 with A low, extracted, tt
.lib cornerMOShv.lib mos_tt
.include ../../build/extracted/gorse_inv_1.spice
.temp 25

Vdd vdd 0 3.3
Va a 0 0
Vy y 0 1.65
X0 a y vdd 0 gorse_inv_1

.control
set num_threads=1
op
let restoring_ma = -i(vdd) * 1e3
print restoring_ma
.endc
.end
