nor2 bench: trip voltage and delays from each input into ph_tr's load
* inputs from invs; y loaded by two invs and 3 fF
vdd vdd 0 {vdd}
vina ina 0 0
vinb inb 0 {vdd}
xdrva ina a vdd 0 inv
xdrvb inb b vdd 0 inv
xdut a b y vdd 0 nor2
xl1 y l1 vdd 0 inv
xl2 y l2 vdd 0 inv
cload y 0 3f

.control
set num_threads=1
op
let vtop = v(vdd)
let vhalf = vtop / 2
set vtop = "$&vtop"
set vhalf = "$&vhalf"
* trip of a, b low
dc vina 0 $vtop 1m
meas dc v_trip_v find v(a) when v(y)=$vhalf rise=1
* delays of a, b low
alter @vina[pwl] = [ 0 0 10n 0 10.1n $vtop 30n $vtop 30.1n 0 ]
tran 5p 50n
meas tran t_a_f when v(a)=$vhalf fall=1
meas tran t_ya_r when v(y)=$vhalf rise=1
meas tran t_a_r when v(a)=$vhalf rise=1
meas tran t_ya_f when v(y)=$vhalf fall=1
let t_plh_a_ns = (t_ya_r - t_a_f) * 1e9
let t_phl_a_ns = (t_ya_f - t_a_r) * 1e9
print t_phl_a_ns t_plh_a_ns
* delays of b, a low
alter @vina[pwl] = [ 0 $vtop 50n $vtop ]
alter @vinb[pwl] = [ 0 $vtop 10n $vtop 10.1n 0 30n 0 30.1n $vtop ]
tran 5p 50n
meas tran t_b_r when v(b)=$vhalf rise=1
meas tran t_yb_f when v(y)=$vhalf fall=1
meas tran t_b_f when v(b)=$vhalf fall=1
meas tran t_yb_r when v(y)=$vhalf rise=1
let t_phl_b_ns = (t_yb_f - t_b_r) * 1e9
let t_plh_b_ns = (t_yb_r - t_b_f) * 1e9
print t_phl_b_ns t_plh_b_ns
.endc
.end
