* clk2f: merged events, a pulse at each edge of bpsk and at each fall of ph_tr. Rendered by osslinkcells.netlist.clk2f from design/sizing.toml.
.subckt clk2f bpsk ph_tr clk2f vdd vss
* inputs inverted
{{ mos("XMNB", "bn", "bpsk", "vss", "vss", edge_n) }}
{{ mos("XMPB", "bn", "bpsk", "vdd", "vdd", edge_p) }}
{{ mos("XMNP", "pn", "ph_tr", "vss", "vss", edge_n) }}
{{ mos("XMPP", "pn", "ph_tr", "vdd", "vdd", edge_p) }}
* delay chains: an odd count of long inverters sets the pulse width
{%- for chain, first in (("b", "bpsk"), ("p", "ph_tr")) %}
{%- for i in range(stages) %}
{%- set a = first if i == 0 else "%s%d" % (chain, i) %}
{%- set y = chain ~ "dn" if i == stages - 1 else "%s%d" % (chain, i + 1) %}
{{ mos("XMND%s%d" % (chain | upper, i), y, a, "vss", "vss", delay_n) }}
{{ mos("XMPD%s%d" % (chain | upper, i), y, a, "vdd", "vdd", delay_p) }}
{%- endfor %}
{%- endfor %}
* delayed inputs
{{ mos("XMNBD", "bd", "bdn", "vss", "vss", edge_n) }}
{{ mos("XMPBD", "bd", "bdn", "vdd", "vdd", edge_p) }}
{{ mos("XMNPD", "pd", "pdn", "vss", "vss", edge_n) }}
{{ mos("XMPPD", "pd", "pdn", "vdd", "vdd", edge_p) }}
* and-or-invert: bpsk rise, bpsk fall, ph_tr fall
{{ mos("XMNR1", "clk2f_b", "bpsk", "nr", "vss", gate_n) }}
{{ mos("XMNR2", "nr", "bdn", "vss", "vss", gate_n) }}
{{ mos("XMNF1", "clk2f_b", "bn", "nf", "vss", gate_n) }}
{{ mos("XMNF2", "nf", "bd", "vss", "vss", gate_n) }}
{{ mos("XMNT1", "clk2f_b", "pn", "nt", "vss", gate_n) }}
{{ mos("XMNT2", "nt", "pd", "vss", "vss", gate_n) }}
{{ mos("XMPR1", "pr", "bpsk", "vdd", "vdd", gate_p) }}
{{ mos("XMPR2", "pr", "bdn", "vdd", "vdd", gate_p) }}
{{ mos("XMPF1", "pf", "bn", "pr", "vdd", gate_p) }}
{{ mos("XMPF2", "pf", "bd", "pr", "vdd", gate_p) }}
{{ mos("XMPT1", "clk2f_b", "pn", "pf", "vdd", gate_p) }}
{{ mos("XMPT2", "clk2f_b", "pd", "pf", "vdd", gate_p) }}
* output, active high
{{ mos("XMNO", "clk2f", "clk2f_b", "vss", "vss", out_n) }}
{{ mos("XMPO", "clk2f", "clk2f_b", "vdd", "vdd", out_p) }}
.ends clk2f
