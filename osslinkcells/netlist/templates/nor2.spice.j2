* nor2: two-input NOR, y = ph_tr. Rendered by osslinkcells.netlist.render from design/sizing.toml.
.subckt nor2 a b y vdd vss
* parallel nfets
{{ mos("XMNA", "y", "a", "vss", "vss", n) }}
{{ mos("XMNB", "y", "b", "vss", "vss", n) }}
* series pfets through mid
{{ mos("XMPA", "mid", "a", "vdd", "vdd", p) }}
{{ mos("XMPB", "y", "b", "mid", "vdd", p) }}
.ends nor2
