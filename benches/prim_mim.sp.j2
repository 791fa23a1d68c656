{# Rendered to build/benches/prim_mim.sp by osslinkcells.primitives.library (the cell list lives there). #}
prim_mim bench: each MIM primitive cell's capacitance against the kit model's
* Rendered by osslinkcells.primitives.library from benches/prim_mim.sp.j2.
vdd vdd 0 {vdd}
* each cell beside its kit device line, 1 MHz on the top plate
{% for c in cells %}
vt_{{ c.name }} t_{{ c.name }} 0 dc 0 ac 1
vr_{{ c.name }} r_{{ c.name }} 0 dc 0 ac 1
x{{ c.name }} t_{{ c.name }} 0 {{ c.name }}
xr_{{ c.name }} r_{{ c.name }} 0 sky130_fd_pr__cap_mim_m3_1 W={{ c.w }} L={{ c.l }} mult=1 m=1
{% endfor %}

.control
set num_threads=1
ac lin 1 1e6 1e6
* C = Im(I) / (2 pi f V)
{% for c in cells %}
let {{ c.name }}_c_ff = abs(imag(i(vt_{{ c.name }}))) / (2 * pi * 1e6) * 1e15
let {{ c.name }}_c_ratio = imag(i(vt_{{ c.name }})) / imag(i(vr_{{ c.name }}))
print {{ c.name }}_c_ff {{ c.name }}_c_ratio
{% endfor %}
.endc
.end
