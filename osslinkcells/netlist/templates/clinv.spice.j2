* clinv: current-limited inverter. Rendered by osslinkcells.netlist.render from design/sizing.toml.
.subckt clinv in out vbias vdd vss
* limiter in series
{{ mos("XML", "mid", "vbias", "vdd", "vdd", lim) }}
* inverter
{{ mos("XMP", "out", "in", "mid", "vdd", p) }}
{{ mos("XMN", "out", "in", "vss", "vss", n) }}
.ends clinv
