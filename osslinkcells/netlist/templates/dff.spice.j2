* dff: static falling-edge D flip-flop. Rendered by osslinkcells.netlist.render from design/sizing.toml.
.subckt dff d clk q vdd vss
* clock phases clkb, clkp
{{ mos("XN1", "clkb", "clk", "vss", "vss", n) }}
{{ mos("XP1", "clkb", "clk", "vdd", "vdd", p) }}
{{ mos("XN2", "clkp", "clkb", "vss", "vss", n) }}
{{ mos("XP2", "clkp", "clkb", "vdd", "vdd", p) }}
* master latch
{{ mos("XN3", "m1", "clkp", "d", "vss", n) }}
{{ mos("XP3", "m1", "clkb", "d", "vdd", p) }}
{{ mos("XN4", "m2", "m1", "vss", "vss", n) }}
{{ mos("XP4", "m2", "m1", "vdd", "vdd", p) }}
{{ mos("XN5", "mf", "m2", "vss", "vss", n) }}
{{ mos("XP5", "mf", "m2", "vdd", "vdd", p) }}
{{ mos("XN6", "m1", "clkb", "mf", "vss", n) }}
{{ mos("XP6", "m1", "clkp", "mf", "vdd", p) }}
* slave latch
{{ mos("XN7", "s1", "clkb", "m2", "vss", n) }}
{{ mos("XP7", "s1", "clkp", "m2", "vdd", p) }}
{{ mos("XN8", "s2", "s1", "vss", "vss", n) }}
{{ mos("XP8", "s2", "s1", "vdd", "vdd", p) }}
{{ mos("XN9", "sf", "s2", "vss", "vss", n) }}
{{ mos("XP9", "sf", "s2", "vdd", "vdd", p) }}
{{ mos("XN10", "s1", "clkp", "sf", "vss", n) }}
{{ mos("XP10", "s1", "clkb", "sf", "vdd", p) }}
* output inverter
{{ mos("XN11", "q", "s1", "vss", "vss", n) }}
{{ mos("XP11", "q", "s1", "vdd", "vdd", p) }}
.ends dff
