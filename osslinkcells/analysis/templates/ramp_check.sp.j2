ramp check: I_c steered into C1 / C2 by kit switches, {{ corner }}, {{ temp }} C
* Ideal I_c, C1, C2{% if cx > 0 %}, cx (the real source's drain junction and wiring on x){% endif %}, bpsk and bpsk_b;
* kit switches with the drawn primitive's end regions.
.lib {{ kit_root }}/libs.tech/combined/sky130.lib.spice {{ corner }}
.option temp={{ temp }}

vdd vdd 0 {{ vdd }}
ic vdd x {{ i_c }}
{% if cx > 0 %}cx x 0 {{ cx }}
{% endif %}
* Steering and reset
xs1 out_1 bpsk_b x vdd sky130_fd_pr__pfet_01v8_lvt {{ dev }}
xs2 out_2 bpsk x vdd sky130_fd_pr__pfet_01v8_lvt {{ dev }}
xr1 out_1 bpsk_b 0 0 sky130_fd_pr__nfet_01v8_lvt {{ dev }}
xr2 out_2 bpsk 0 0 sky130_fd_pr__nfet_01v8_lvt {{ dev }}
c1 out_1 0 {{ c }}
c2 out_2 0 {{ c }}
* {{ halves | length }} half-cycles of {{ "%.6g"|format(t_half * 1e9) }} ns, a stretched one where two merge (a phase flip).
vb bpsk 0 pwl({% for t, v in bpsk %}
+ {{ "%.6g"|format(t) }} {{ v }}{% endfor %} )
vbb bpsk_b 0 pwl({% for t, v in bpsk %}
+ {{ "%.6g"|format(t) }} {{ vdd - v }}{% endfor %} )

* On switch alone, out held by vod: V_floor and V_switch
id vdd xd {{ i_c }}
xsd od 0 xd vdd sky130_fd_pr__pfet_01v8_lvt {{ dev }}
xrd od 0 0 0 sky130_fd_pr__nfet_01v8_lvt {{ dev }}
vod od 0 dc 0

.control
set num_threads=1
alter vod dc={{ v_low }}
op
let sw_x_low = v(xd)
let sw_bs = @m.xsd.msky130_fd_pr__pfet_01v8_lvt[capbs]
let sw_bd = @m.xsd.msky130_fd_pr__pfet_01v8_lvt[capbd]
let sw_cgs = @m.xsd.msky130_fd_pr__pfet_01v8_lvt[cgs]
let sw_cgdo = @m.xsd.msky130_fd_pr__pfet_01v8_lvt[cgdo]
let rs_bd = @m.xrd.msky130_fd_pr__nfet_01v8_lvt[capbd]
let rs_cgdo = @m.xrd.msky130_fd_pr__nfet_01v8_lvt[cgdo]
print sw_x_low sw_bs sw_bd sw_cgs sw_cgdo rs_bd rs_cgdo
alter vod dc={{ v_high }}
op
let sw_x_high = v(xd)
print sw_x_high
tran {{ t_step }} {{ "%.6g"|format(t_stop) }} 0 {{ t_max }}
{% for h in halves %}* half {{ loop.index0 }}: {{ h.kind }}, bpsk {{ 'high' if h.high else 'low' }}, {{ h.ramp }} ramps
meas tran peak_{{ loop.index0 }} max v({{ h.ramp }}) from={{ "%.6g"|format(h.peak_from) }} to={{ "%.6g"|format(h.peak_to) }}
meas tran idle_{{ loop.index0 }} max v({{ h.idle }}) from={{ "%.6g"|format(h.idle_from) }} to={{ "%.6g"|format(h.end) }}
meas tran x_{{ loop.index0 }} find v(x) at={{ "%.6g"|format(h.end) }}
print peak_{{ loop.index0 }} idle_{{ loop.index0 }} x_{{ loop.index0 }}
{% endfor %}.endc
.end
