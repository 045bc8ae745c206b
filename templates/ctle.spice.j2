* {{ "ctle with its boost DAC" if dac else "ctle core, MD's gate on the vctl port" }}, rendered by busora from {{ source }}
* outp is the drain of the inn device, so v(outp)-v(outn) rises with v(inp)-v(inn)

{% if dac -%}
.subckt ctle vdd vss inp inn outp outn ibias code[3] code[2] code[1] code[0]
{%- else -%}
.subckt ctle_core vdd vss inp inn outp outn ibias vctl
{%- endif %}

* input pair, ABBA with a dummy at each end
{% for unit in pair.units -%}
xm{{ unit.side }}{{ unit.index }} {{ unit.drain }} {{ unit.gate }} {{ unit.source }} vss sky130_fd_pr__nfet_01v8 w={{ pair.w }} l={{ pair.l }} nf={{ pair.nf }}
{% endfor -%}
{% for index in range(pair.dummies) -%}
xmdummy{{ index }} vss vss vss vss sky130_fd_pr__nfet_01v8 w={{ pair.dummy_w }} l={{ pair.l }} nf=1
{% endfor %}
* loads, a dummy stripe at each end
{% for unit in load.units -%}
xrl{{ unit.side }}{{ unit.index }} vdd {{ unit.node }} vss sky130_fd_pr__res_high_po w={{ load.w }} l={{ load.l }}
{% endfor -%}
xrld0 vss vss vss sky130_fd_pr__res_high_po w={{ load.w }} l={{ load.l }}
xrld1 vss vss vss sky130_fd_pr__res_high_po w={{ load.w }} l={{ load.l }}

* tails in a common-centroid quad with the bias diode between them, a dummy at each row end
{% for unit in tail.units -%}
xm{{ unit.side }}{{ unit.index }} {{ unit.node }} ibias vss vss sky130_fd_pr__nfet_01v8 w={{ tail.w }} l={{ tail.l }} nf={{ tail.nf }}
{% endfor -%}
{#- the bias diode takes as many fingers as keep each no wider than a tail finger, as busora/layout/core.py draws it -#}
xm5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={{ bias.w }} l={{ bias.l }} nf={{ bias.nf }}
{% for index in range(4) -%}
xmtd{{ index }} vss vss vss vss sky130_fd_pr__nfet_01v8 w={{ tail.w / tail.nf }} l={{ tail.l }} nf=1
{% endfor %}
* degeneration
xrd1 sp sc vss sky130_fd_pr__res_high_po w={{ rdeg.w }} l={{ rdeg.l }}
xrd2 sn sc vss sky130_fd_pr__res_high_po w={{ rdeg.w }} l={{ rdeg.l }}
xrdd0 vss vss vss sky130_fd_pr__res_high_po w={{ rdeg.w }} l={{ rdeg.l }}
xrdd1 vss vss vss sky130_fd_pr__res_high_po w={{ rdeg.w }} l={{ rdeg.l }}
xcd1 sp sn sky130_fd_pr__cap_mim_m3_1 w={{ cdeg.w }} l={{ cdeg.l }}
xcd2 sn sp sky130_fd_pr__cap_mim_m3_1 w={{ cdeg.w }} l={{ cdeg.l }}
xmd sp vctl sn vss sky130_fd_pr__nfet_01v8 w={{ md.w }} l={{ md.l }} nf={{ md.nf }}
{% if dac %}
* boost DAC on MD's gate
xdac code[0] code[1] code[2] code[3] vdd vss vctl dac_string
.ends ctle
{%- else %}
.ends ctle_core
{%- endif %}
