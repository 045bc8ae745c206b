* ctle core, rendered by busora from {{ source }}
* outp is the drain of the inn device, so v(outp)-v(outn) rises with v(inp)-v(inn)

.subckt ctle vdd vss inp inn outp outn ibias vctl

* input pair, ABBA with a dummy at each end
{% for unit in pair.units -%}
xm{{ unit.side }}{{ unit.index }} {{ unit.drain }} {{ unit.gate }} {{ unit.source }} vss sky130_fd_pr__nfet_01v8 w={{ pair.w }} l={{ pair.l }} nf={{ pair.nf }}
{% endfor -%}
{% for index in range(pair.dummies) -%}
xmdummy{{ index }} vss vss vss vss sky130_fd_pr__nfet_01v8 w={{ pair.dummy_w }} l={{ pair.l }} nf=1
{% endfor %}
* loads
{% for unit in load.units -%}
xrl{{ unit.side }}{{ unit.index }} vdd {{ unit.node }} vss sky130_fd_pr__res_high_po w={{ load.w }} l={{ load.l }}
{% endfor %}
* tails and bias diode
{% for unit in tail.units -%}
xm{{ unit.side }}{{ unit.index }} {{ unit.node }} ibias vss vss sky130_fd_pr__nfet_01v8 w={{ tail.w }} l={{ tail.l }} nf={{ tail.nf }}
{% endfor -%}
xm5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={{ bias.w }} l={{ bias.l }} nf={{ bias.nf }}

* degeneration
xrd1 sp sc vss sky130_fd_pr__res_high_po w={{ rdeg.w }} l={{ rdeg.l }}
xrd2 sn sc vss sky130_fd_pr__res_high_po w={{ rdeg.w }} l={{ rdeg.l }}
xcd1 sp sn sky130_fd_pr__cap_mim_m3_1 w={{ cdeg.w }} l={{ cdeg.l }}
xcd2 sn sp sky130_fd_pr__cap_mim_m3_1 w={{ cdeg.w }} l={{ cdeg.l }}
xmd sp vctl sn vss sky130_fd_pr__nfet_01v8 w={{ md.w }} l={{ md.l }} nf={{ md.nf }}
.ends ctle
