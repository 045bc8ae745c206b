* resistor-string boost DAC, rendered by busora from {{ source }}
* code 0 puts vdd on MD's gate and code 15 puts vss on it; codes 1 to 14 take the string's taps

.subckt dac_string code0 code1 code2 code3 vdd vss vout

* code complements
{% for bit in range(4) -%}
xinvn{{ bit }} code{{ bit }}_b code{{ bit }} vss vss sky130_fd_pr__nfet_01v8 w={{ logic.nw }} l={{ logic.l }} nf=1
xinvp{{ bit }} code{{ bit }}_b code{{ bit }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ logic.pw }} l={{ logic.l }} nf=1
{% endfor %}
* string from vdd down to a diode at the bias diode's length, so its taps follow MD's threshold
xrsd0 vss vss vss sky130_fd_pr__res_high_po w={{ pieces[0].w }} l={{ pieces[0].l }}
{% for piece in pieces -%}
xr{{ piece.name }} {{ piece.high }} {{ piece.low }} vss sky130_fd_pr__res_high_po w={{ piece.w }} l={{ piece.l }}
{% endfor -%}
xrsd1 vss vss vss sky130_fd_pr__res_high_po w={{ pieces[-1].w }} l={{ pieces[-1].l }}
xmbottom bottom bottom vss vss sky130_fd_pr__nfet_01v8 w={{ bottom.w }} l={{ bottom.l }} nf={{ bottom.nf }}

* tap-select tree, code0 at the leaves
{% for gate in gates -%}
xt{{ gate.name }}n {{ gate.input }} {{ gate.nfet_gate }} {{ gate.output }} vss sky130_fd_pr__nfet_01v8 w={{ logic.tw }} l={{ logic.l }} nf=1
xt{{ gate.name }}p {{ gate.input }} {{ gate.pfet_gate }} {{ gate.output }} vdd sky130_fd_pr__pfet_01v8 w={{ logic.tw }} l={{ logic.l }} nf=1
{% endfor -%}
.ends dac_string
