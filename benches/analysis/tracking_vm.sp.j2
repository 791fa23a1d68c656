tracking V_M: the clinv's DC trip, its limiter at a held vlim, {{ corner }} {{ temp }} C
.lib {{ kit_root }}/libs.tech/combined/sky130.lib.spice {{ corner }}
.temp {{ temp }}
.include {{ cells }}
vdd vdd 0 {{ vdd }}
vmin in 0 0
vlimdc vlim 0 {{ vdd / 2 }}
XT in jm vlim vdd 0 clinv
XL jm lm vdd 0 inv
.end
