* schmitt: six-transistor CMOS Schmitt trigger, sin in, bpsk out (inverting). Rendered by osslinkcells.netlist.render from design/sizing.toml.
.subckt schmitt sin bpsk vdd vss
* nfet stack, feedback to xn
{{ mos("XMN1", "xn", "sin", "vss", "vss", n1) }}
{{ mos("XMN2", "bpsk", "sin", "xn", "vss", n2) }}
{{ mos("XMN3", "vdd", "bpsk", "xn", "vss", n3) }}
* pfet stack, feedback to xp
{{ mos("XMP1", "xp", "sin", "vdd", "vdd", p1) }}
{{ mos("XMP2", "bpsk", "sin", "xp", "vdd", p2) }}
{{ mos("XMP3", "vss", "bpsk", "xp", "vdd", p3) }}
.ends schmitt
