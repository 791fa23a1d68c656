{# Rendered to build/benches/comp_pair.sp by osslinkcells.primitives.library (the cell list lives there). #}
comp_pair bench: each matched pair's offset
* Rendered by osslinkcells.primitives.library from benches/comp_pair.sp.j2.
* both sides diode-connected, equal currents
vdd vdd 0 {vdd}
{% for c in cells %}
{% if c.polarity == "p" %}
i1_{{ c.name }} a_{{ c.name }} 0 {{ c.i_design }}
i2_{{ c.name }} b_{{ c.name }} 0 {{ c.i_design }}
x{{ c.name }} a_{{ c.name }} b_{{ c.name }} a_{{ c.name }} b_{{ c.name }} vdd vdd {{ c.name }}
{% else %}
i1_{{ c.name }} vdd a_{{ c.name }} {{ c.i_design }}
i2_{{ c.name }} vdd b_{{ c.name }} {{ c.i_design }}
x{{ c.name }} a_{{ c.name }} b_{{ c.name }} a_{{ c.name }} b_{{ c.name }} 0 0 {{ c.name }}
{% endif %}
{% endfor %}

.control
set num_threads=1
op
{% for c in cells %}
let {{ c.name }}_offset_mv = (v(a_{{ c.name }}) - v(b_{{ c.name }})) * 1000
print {{ c.name }}_offset_mv
{% endfor %}
.endc
.end
