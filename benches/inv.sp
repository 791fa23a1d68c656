inv bench: trip voltage and delay into a fanout of two
* driven by an inv, fanout of two
vdd vdd 0 {vdd}
vin a 0 0
xdrv a in vdd 0 inv
xdut in out vdd 0 inv
xl1 out l1 vdd 0 inv
xl2 out l2 vdd 0 inv

.control
set num_threads=1
op
let vtop = v(vdd)
let vhalf = vtop / 2
set vtop = "$&vtop"
set vhalf = "$&vhalf"
* trip voltage
dc vin 0 $vtop 1m
meas dc v_trip_v find v(in) when v(out)=$vhalf rise=1
* delays
alter @vin[pwl] = [ 0 0 10n 0 10.1n $vtop 30n $vtop 30.1n 0 ]
tran 5p 50n
meas tran t_in_r when v(in)=$vhalf rise=1
meas tran t_out_f when v(out)=$vhalf fall=1
meas tran t_in_f when v(in)=$vhalf fall=1
meas tran t_out_r when v(out)=$vhalf rise=1
let t_phl_ns = (t_out_f - t_in_r) * 1e9
let t_plh_ns = (t_out_r - t_in_f) * 1e9
print t_phl_ns t_plh_ns
.endc
.end
