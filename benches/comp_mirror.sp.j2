{# Rendered to build/benches/comp_mirror.sp by osslinkcells.primitives.library (the cell list lives there). #}
comp_mirror bench: each current mirror's ratio error at its design current
* Rendered by osslinkcells.primitives.library from benches/comp_mirror.sp.j2.
* current into in, out held at vdd/2
vdd vdd 0 {vdd}
{% for c in cells %}
{% if c.polarity == "p" %}
iin_{{ c.name }} in_{{ c.name }} 0 {{ c.i_design }}
vout_{{ c.name }} out_{{ c.name }} 0 {vdd/2}
x{{ c.name }} in_{{ c.name }} out_{{ c.name }} vdd vdd {{ c.name }}
{% else %}
iin_{{ c.name }} vdd in_{{ c.name }} {{ c.i_design }}
vout_{{ c.name }} out_{{ c.name }} 0 {vdd/2}
x{{ c.name }} in_{{ c.name }} out_{{ c.name }} 0 0 {{ c.name }}
{% endif %}
{% endfor %}

.control
set num_threads=1
op
{% for c in cells %}
let {{ c.name }}_err_pct = (abs(i(vout_{{ c.name }})) / ({{ c.ratio }} * {{ c.i_design }}) - 1) * 100
print {{ c.name }}_err_pct
{% endfor %}
.endc
.end
