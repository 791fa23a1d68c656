tracking: clk2f events, I_c and t_M / T of the closed loop, {{ case }}, {{ corner }} {{ temp }} C, {{ reference }} reference
.lib {{ kit_root }}/libs.tech/combined/sky130.lib.spice {{ corner }}
.temp {{ temp }}
.param tper={{ "%.6g"|format(tper) }} amp={{ "%.6g"|format(amp) }}
.include {{ cells }}
.include {{ stimulus }}

vdd vdd 0 {{ vdd }}
* front end: C_c, ideal servo from bpsk
{{ cap("XCC", "sin", "vin", c_c) }}
rs bpsk sin 10meg
XQ sin bpsk vdd 0 schmitt
XIB bpsk bpsk_b vdd 0 inv
{% if reference == "stand-in" %}
* reference stand-in: kit mirror, M_1, C_h, C_s and limiter bias; ideal
* switches and an ideal VCCS integrator onto vbias, no start-up
.model swclk sw vt={{ vdd / 2 }} vh=0 ron=1k roff=1e12
.subckt reference_standin clk2f vbias vlim vdd vss
{{ mos("XU1", "d1", "vbias", "vdd", "vdd", units_1) }}
{{ mos("XUS", "g", "vbias", "vdd", "vdd", units_s) }}
{{ mos("XM1", "d1", "d1", "vss", "vss", m1) }}
{{ cap("XCH", "g", "vss", c_h) }}
{{ cap("XCS", "s", "vss", c_s) }}
sreset s vss clk2f vss swclk
spass s g vdd clk2f swclk
gint vdd vbias g d1 {{ "%.6g"|format(gm_standin) }}
{{ cap("XCP", "vbias", "vdd", c_p) }}
* A leak of 1 TOhm gives vbias a DC path for the operating point.
rleak vbias vdd 1e12
{{ mos("XLC", "vlim", "d1", "vss", "vss", lim_copy) }}
{{ mos("XLM", "vlim", "vlim", "vdd", "vdd", lim_diode) }}
.ends reference_standin
{% endif %}
* reference
XREF clk2f vbias vlim vdd 0 {{ reference_cell }}
* I_c source on x
{{ mos("XIC", "x", "vbias", "vdd", "vdd", units_c) }}
* steering and reset
{{ mos("XS1", "out_1", "bpsk_b", "x", "vdd", switch) }}
{{ mos("XS2", "out_2", "bpsk", "x", "vdd", switch) }}
{{ mos("XR1", "out_1", "bpsk_b", "0", "0", reset) }}
{{ mos("XR2", "out_2", "bpsk", "0", "0", reset) }}
* C1 and C2
{{ cap("XC1", "out_1", "0", c_ramp) }}
{{ cap("XC2", "out_2", "0", c_ramp) }}
* comparators and ph_tr
XT1 out_1 j_1 vlim vdd 0 clinv
XT2 out_2 j_2 vlim vdd 0 clinv
XK1 j_1 k_1 vdd 0 inv
XK2 j_2 k_2 vdd 0 inv
XN k_1 k_2 ph_tr vdd 0 nor2
* clk2f on its own supply
vdd_clk vdd vdd_clk 0
XCLK bpsk ph_tr clk2f vdd_clk 0 clk2f
* I_c copy into vdd/2
{{ mos("XICC", "xc", "vbias", "vdd", "vdd", units_c) }}
vic xc 0 {{ vdd / 2 }}
* C1's MIM units alone, on a slow ramp: C = I / slope
{{ cap("XCM", "cm", "0", c_ramp) }}
vcm cm 0 pwl(0 0 {{ "%.6g"|format(t_stop) }} 1)

.ic v(sin)={{ vdd / 2 }}{% for node, value in ic.items() %} v({{ node }})={{ "%.6g"|format(value) }}{% endfor %}
.options reltol=1e-3 method=gear

.control
set num_threads=1
tran {{ "%.3g"|format(t_step) }} {{ "%.6g"|format(t_stop) }} 0 {{ "%.3g"|format(t_step) }}
* I_c and vlim in each judged segment
{%- for name, t_a, t_b in windows %}
meas tran ic_{{ name }} avg i(vic) from={{ "%.6g"|format(t_a) }} to={{ "%.6g"|format(t_b) }}
meas tran vlim_{{ name }} avg v(vlim) from={{ "%.6g"|format(t_a) }} to={{ "%.6g"|format(t_b) }}
let ic_ua_{{ name }} = ic_{{ name }} * 1e6
set vlim_run_{{ name }} = "$&vlim_{{ name }}"
print ic_ua_{{ name }} vlim_{{ name }}
{%- endfor %}
* clk2f power in the judged segment
{%- for name, t_a, t_b in windows if name == judged %}
meas tran i_clk avg i(vdd_clk) from={{ "%.6g"|format(t_a) }} to={{ "%.6g"|format(t_b) }}
{%- endfor %}
let clk2f_power_uw = i_clk * {{ vdd }} * 1e6
* C1's MIM units: C = I / slope
meas tran i_cm avg i(vcm) from=10n to={{ "%.6g"|format(t_stop - 10e-9) }}
let c_mim_ff = -i_cm * {{ "%.6g"|format(t_stop) }} * 1e15
let c_tot_ff = c_mim_ff + {{ "%.6g"|format(c_par_ff) }}
print clk2f_power_uw c_mim_ff c_tot_ff
set wr_singlescale
set wr_vecnames
wrdata {{ record }} v(clk2f) v(bpsk) v(j_1) v(j_2) i(vic) v(ph_tr) v(vbias)
* V_M: the clinv's DC trip with its limiter at each segment's vlim
source {{ vm_deck }}
{%- for name, t_a, t_b in windows %}
alter vlimdc dc=$vlim_run_{{ name }}
dc vmin 0 {{ vdd }} 1m
meas dc v_m_{{ name }} when v(jm)={{ vdd / 2 }} fall=1
print v_m_{{ name }}
{%- endfor %}
.endc
.end
