{# Rendered to build/benches/comp_cap.sp by osslinkcells.primitives.library (the cell list lives there). #}
comp_cap bench: each common-centroid array's capacitance ratio after extraction
* Rendered by osslinkcells.primitives.library from benches/comp_cap.sp.j2.
* 1 MHz on one top plate at a time, C = Im(I) / (2 pi f)
vdd vdd 0 {vdd}
{% for c in cells %}
v1_{{ c.name }} t1_{{ c.name }} 0 dc 0 ac 1
v2_{{ c.name }} t2_{{ c.name }} 0 dc 0 ac 0
x{{ c.name }} t1_{{ c.name }} t2_{{ c.name }} 0 {{ c.name }}
vw1_{{ c.name }} u1_{{ c.name }} 0 dc 0 ac 0
vw2_{{ c.name }} u2_{{ c.name }} 0 dc 0 ac 1
xw{{ c.name }} u1_{{ c.name }} u2_{{ c.name }} 0 {{ c.name }}
{% endfor %}

.control
set num_threads=1
ac lin 1 1e6 1e6
{% for c in cells %}
let {{ c.name }}_c1_ff = abs(imag(i(v1_{{ c.name }}))) / (2 * pi * 1e6) * 1e15
let {{ c.name }}_c2_ff = abs(imag(i(vw2_{{ c.name }}))) / (2 * pi * 1e6) * 1e15
let {{ c.name }}_ratio_err_pct = ({{ c.name }}_c2_ff / {{ c.name }}_c1_ff / {{ c.ratio }} - 1) * 100
print {{ c.name }}_c1_ff {{ c.name }}_c2_ff {{ c.name }}_ratio_err_pct
{% endfor %}
.endc
.end
