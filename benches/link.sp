link bench: bit errors, power and decision margin on the 64-bit pattern at 16 MHz
.param tper=62.5n amp=0.4
.include $ROOT/tests/cases/bpsk_prbs64.spice
vdd vdd 0 {vdd}
xdut vin data ph_tr vdd 0 bpsk_demod
* sin starts near the servo's settled level: the preamble is far shorter
* than the servo's R C settling (about 10 us).
.ic v(xdut.sin)=0.47

.control
set num_threads=1
* preamble, 64 bits, one spare period
let t_per = 62.5e-9
let t_stop = 81 * t_per
let t_from = 16 * t_per
let t_to = 80 * t_per
tran 0.05n $&t_stop 0 0.2n
meas tran i_mean avg i(vdd) from=$&t_from to=$&t_to
let power_uw = -i_mean * 1e6 * v(vdd)[0]
print power_uw
* bpsk's high and low times
meas tran t_hi trig v(xdut.bpsk) val=0.5 rise=20 targ v(xdut.bpsk) val=0.5 fall=20
meas tran t_lo trig v(xdut.bpsk) val=0.5 fall=20 targ v(xdut.bpsk) val=0.5 rise=21
let t_high_ns = t_hi * 1e9
let t_low_ns = t_lo * 1e9
print t_high_ns t_low_ns
wrdata link.txt v(data) v(ph_tr) v(xdut.out_1) v(xdut.out_2) v(xdut.j_1) v(xdut.j_2) v(xdut.bpsk)
.endc
.end
