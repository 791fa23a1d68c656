schmitt bench: trip points V_H and V_L, and bpsk's duty error delta under the low-pass servo
* trip points: a slow triangle on sin_t
* A fast ramp overshoots the folds: a 10 us triangle read V_H 13 mV high and
* V_L 23 mV low at tt 27 C; 1 ms reads within 1.1 mV of 16 ms.
vdd vdd 0 {vdd}
vtri sin_t 0 pwl(0 0 500u {vdd} 1m 0)
xtrip sin_t bpsk_t vdd 0 schmitt
xlt bpsk_t bpsk_tb vdd 0 inv

* duty error: 400 mV at 16 MHz, ideal C_c and servo
vin vin 0 sin(0 0.4 16meg)
cc vin sin 1p
rs bpsk sin 10meg
xdut sin bpsk vdd 0 schmitt
xl bpsk bpsk_b vdd 0 inv
.ic v(sin)={vdd/2}

.control
set num_threads=1
op
let vtop = v(vdd)
let vhalf = vtop / 2
set vhalf = "$&vhalf"
* trip points
* The servo's copy is held still meanwhile: with RC feedback the inverting
* Schmitt is a relaxation oscillator and would set the time steps.
let r_s = @rs[resistance]
set r_s = "$&r_s"
alter @vin[sin] = [ 0 0 16meg ]
alter rs = 1e12
tran 0.5u 1m
meas tran v_h_v find v(sin_t) when v(bpsk_t)=$vhalf fall=1
meas tran v_l_v find v(sin_t) when v(bpsk_t)=$vhalf rise=1
let hysteresis_mv = (v_h_v - v_l_v) * 1000
print hysteresis_mv
set v_h = "$&v_h_v"
set v_l = "$&v_l_v"
* duty error over two windows, 30 and 40 us
alter @vin[sin] = [ 0 0.4 16meg ]
alter rs = $r_s
tran 0.5n 41.2u
let tper = 1 / 16e6
let nper = 16
* A window starts at sin's peak, where bpsk is low, so its first edge is a rise.
let nper1 = nper + 1
let win = 0
while win < 2
  let t0 = 30e-6 + win * 10e-6 + tper / 4
  meas tran t_span trig v(bpsk) val=$vhalf rise=1 td=$&t0 targ v(bpsk) val=$vhalf rise=$&nper1 td=$&t0
  let high_s = 0
  let k = 1
  while k <= nper
    meas tran t_hi trig v(bpsk) val=$vhalf rise=$&k td=$&t0 targ v(bpsk) val=$vhalf fall=$&k td=$&t0
    let high_s = high_s + t_hi
    let k = k + 1
  end
  if win = 0
    let delta_early = high_s / t_span - 0.5
  else
    let delta = high_s / t_span - 0.5
    let t_high_ns = high_s / nper * 1e9
    let t_low_ns = (t_span - high_s) / nper * 1e9
    let t1 = t0 + nper * tper
    meas tran v_bias_v avg v(sin) from=$&t0 to=$&t1
*   switching delays
    meas tran t_sin_l when v(sin)=$v_l fall=1 td=$&t0
    meas tran t_bpsk_r when v(bpsk)=$vhalf rise=1 td=$&t0
    meas tran t_sin_h when v(sin)=$v_h rise=1 td=$&t0
    meas tran t_bpsk_f when v(bpsk)=$vhalf fall=1 td=$&t0
    let t_rise_ns = (t_bpsk_r - t_sin_l) * 1e9
    let t_fall_ns = (t_bpsk_f - t_sin_h) * 1e9
  end
  let win = win + 1
end
let delta_drift = delta - delta_early
print delta t_high_ns t_low_ns delta_early delta_drift t_rise_ns t_fall_ns
.endc
.end
