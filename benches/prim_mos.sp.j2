{# Rendered to build/benches/prim_mos.sp by osslinkcells.primitives.library (the cell list lives there). #}
prim_mos bench: each MOS primitive cell against the same kit device in the schematic
* Rendered by osslinkcells.primitives.library from benches/prim_mos.sp.j2.
vdd vdd 0 {vdd}
* V_GS {{ vgs }} V, V_DS vdd/2
vhalf half 0 {vdd/2}
vgn gn 0 {{ vgs }}
vgp gp 0 {vdd-{{ vgs }}}
* each cell beside its kit device line
{% for c in cells %}
{% if c.polarity == "p" %}
vdc_{{ c.name }} half dc_{{ c.name }} 0
vdr_{{ c.name }} half dr_{{ c.name }} 0
x{{ c.name }} dc_{{ c.name }} gp vdd vdd {{ c.name }}
xr_{{ c.name }} dr_{{ c.name }} gp vdd vdd sky130_fd_pr__{{ c.model }} W={{ c.w }} L={{ c.l }} nf=1 mult={{ c.m }} m={{ c.m }}
{% else %}
vdc_{{ c.name }} half dc_{{ c.name }} 0
vdr_{{ c.name }} half dr_{{ c.name }} 0
x{{ c.name }} dc_{{ c.name }} gn 0 0 {{ c.name }}
xr_{{ c.name }} dr_{{ c.name }} gn 0 0 sky130_fd_pr__{{ c.model }} W={{ c.w }} L={{ c.l }} nf=1 mult={{ c.m }} m={{ c.m }}
{% endif %}
{% endfor %}

.control
set num_threads=1
op
* drain current, cell over kit line
{% for c in cells %}
let {{ c.name }}_id_ratio = i(vdc_{{ c.name }}) / i(vdr_{{ c.name }})
print {{ c.name }}_id_ratio
{% endfor %}
.endc
.end
