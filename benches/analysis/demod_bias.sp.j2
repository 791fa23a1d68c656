link stand-in's start: sin's settled level under the servo and the clinv's DC trip, {{ corner }} ({{ process }}, {{ temp }} C)
* Rendered by osslinkcells.analysis.sim_link from benches/analysis/demod_bias.sp.j2.
.lib {{ kit }}/libs.tech/combined/sky130.lib.spice {{ process }}
.temp {{ temp }}
.include {{ cells }}
vdd vdd 0 {{ vdd }}
* front end alone: {{ "%g"|format(amp) }} V at {{ "%g"|format(f_mhz) }} MHz, ideal C_c and servo
vin vin 0 sin(0 {{ "%g"|format(amp) }} {{ "%g"|format(f_mhz) }}meg)
cc vin sin {{ "%g"|format(c_c) }}
rs bpsk sin {{ "%g"|format(r_servo) }}
XQ sin bpsk vdd 0 schmitt
XIB bpsk bpsk_b vdd 0 inv
.ic v(sin)={{ vdd / 2 }}
* clinv with its limiter on a diode at I_lim, one inv load
ilim vlim 0 {{ "%.6g"|format(i_lim_na * 1e-9) }}
{{ mos("XLB", "vlim", "vlim", "vdd", "vdd", lim) }}
vtrip in 0 0
XT in jm vlim vdd 0 clinv
XL jm lm vdd 0 inv

.control
set num_threads=1
* clinv DC trip: out falling through vdd/2
dc vtrip 0 {{ vdd }} 1m
meas dc v_m_dc_v when v(jm)={{ vdd / 2 }} fall=1
print v_m_dc_v
* sin's level: the mean over {{ periods }} periods after {{ "%g"|format(settle * 1e6) }} us, as the schmitt bench reads v_bias
tran {{ "%g"|format(step) }} {{ "%.9g"|format(settle + periods / (f_mhz * 1e6)) }}
meas tran sin_bias_v avg v(sin) from={{ "%.9g"|format(settle) }} to={{ "%.9g"|format(settle + periods / (f_mhz * 1e6)) }}
meas tran sin_early_v avg v(sin) from={{ "%.9g"|format(settle - drift) }} to={{ "%.9g"|format(settle - drift + periods / (f_mhz * 1e6)) }}
let sin_drift_mv = (sin_bias_v - sin_early_v) * 1000
print sin_bias_v
print sin_drift_mv
.endc
.end
