{# Rendered to build/benches/prim_res.sp by osslinkcells.primitives.library (the cell list lives there). #}
prim_res bench: each poly resistor cell against the same kit devices in the schematic
* Rendered by osslinkcells.primitives.library from benches/prim_res.sp.j2.
* 1 uA into the cell and into a chain of its kit devices
vdd vdd 0 {vdd}
{% for c in cells %}
i_{{ c.name }} 0 a_{{ c.name }} 1u
x{{ c.name }} a_{{ c.name }} 0 0 {{ c.name }}
ir_{{ c.name }} 0 r_{{ c.name }}_0 1u
{% for k in range(c.segments) %}
xr_{{ c.name }}_{{ k }} r_{{ c.name }}_{{ k }} {{ "0" if k == c.segments - 1 else "r_%s_%d" % (c.name, k + 1) }} 0 sky130_fd_pr__{{ c.model }} W={{ c.w }} L={{ c.l }} mult=1
{% endfor %}
{% endfor %}

.control
set num_threads=1
op
{% for c in cells %}
let {{ c.name }}_r_ratio = v(a_{{ c.name }}) / v(r_{{ c.name }}_0)
print {{ c.name }}_r_ratio
{% endfor %}
.endc
.end
