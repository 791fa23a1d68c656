clinv bench: trip voltage V_M and recovery of out after in falls
.include $ROOT/build/netlist/sizing.spice

vdd vdd 0 {vdd}
vin in 0 0
* vbias: a diode of the limiter's size at i_lim
ilim vbias 0 {clinv_i_lim_na*1e-9}
xmb vbias vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W={clinv_lim_w} L={clinv_lim_l} nf=1 mult={clinv_lim_m} m={clinv_lim_m}
xdut in out vbias vdd 0 clinv
* one inv load
xload out j vdd 0 inv

.control
set num_threads=1
* V_M: out falling through vdd/2
op
let vtop = v(vdd)
let vhalf = vtop / 2
set vtop = "$&vtop"
set vhalf = "$&vhalf"
dc vin 0 $vtop 1m
meas dc v_m_v when v(out)=$vhalf fall=1
* Recovery: in falls in 0.5 ns, as the ramp's reset switch pulls it; out
* rises through vdd/2 on the limited pull-up.
alter @vin[pwl] = [ 0 $vtop 20n $vtop 20.5n 0 ]
tran 10p 120n
meas tran t_fall_at when v(in)=$vhalf fall=1
meas tran t_out_up when v(out)=$vhalf rise=1
let t_recover_ns = (t_out_up - t_fall_at) * 1e9
print t_recover_ns
.endc
.end
