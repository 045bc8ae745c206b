* ideal-R-and-C twin of the ctle core, rendered by busora.predict from {{ source }}
* A bench netlist for the predict bench only: RL, RD and CD are ideal elements at their drawn
* nominal values, and the transistors and the boost DAC are the kit's, as in the core.

{% if dac -%}
.subckt ctle_ideal vdd vss inp inn outp outn ibias code[3] code[2] code[1] code[0]
{%- else -%}
.subckt ctle_ideal_core vdd vss inp inn outp outn ibias vctl
{%- endif %}

* input pair; the dummies of the core, tied to vss at every terminal, are left out
{% for unit in pair.units -%}
xm{{ unit.side }}{{ unit.index }} {{ unit.drain }} {{ unit.gate }} {{ unit.source }} vss sky130_fd_pr__nfet_01v8 w={{ pair.w }} l={{ pair.l }} nf={{ pair.nf }}
{% endfor %}
* loads
{% for unit in load.units -%}
rl{{ unit.side }}{{ unit.index }} vdd {{ unit.node }} {{ ideal.load_unit_ohm }}
{% endfor %}
* tails and the bias diode
{% for unit in tail.units -%}
xm{{ unit.side }}{{ unit.index }} {{ unit.node }} ibias vss vss sky130_fd_pr__nfet_01v8 w={{ tail.w }} l={{ tail.l }} nf={{ tail.nf }}
{% endfor -%}
xm5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={{ bias.w }} l={{ bias.l }} nf={{ bias.nf }}

* degeneration
rd1 sp sc {{ ideal.rdeg_half_ohm }}
rd2 sn sc {{ ideal.rdeg_half_ohm }}
cd1 sp sn {{ ideal.cdeg_half_f }}
cd2 sn sp {{ ideal.cdeg_half_f }}
xmd sp vctl sn vss sky130_fd_pr__nfet_01v8 w={{ md.w }} l={{ md.l }} nf={{ md.nf }}
{% if dac %}
* the boost DAC, as in the core
xdac code[0] code[1] code[2] code[3] vdd vss vctl dac_string
.ends ctle_ideal
{%- else %}
.ends ctle_ideal_core
{%- endif %}
