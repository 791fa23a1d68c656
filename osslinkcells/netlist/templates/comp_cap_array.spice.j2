* {{ name }}: common-centroid array of unit MIMs, W={{ w }} L={{ l }} um each. Rendered by osslinkcells.composites.cap_array.
* The {{ dummies }} dummies (top and bottom plates both on bot) are not listed: LVS drops a shorted device.
.subckt {{ name }} {{ ports | join(" ") }}
* one kit line a unit, top plate first
{% for cap in caps -%}
{% for k in range(cap.count) -%}
X{{ cap.name }}_{{ k + 1 }} {{ cap.port }} bot {{ model }} W={{ w }} L={{ l }} mult=1 m=1
{% endfor -%}
{% endfor -%}
.ends {{ name }}
