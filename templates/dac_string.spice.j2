* resistor-string boost DAC, rendered by busora from {{ source }}
* code 0 puts vdd on MD's gate and code 15 puts vss on it; codes 1 to 14 take the string's taps,
* which hang on a replica of the core's bias diode and carry a mirrored share of the 20 uA reference

.subckt dac_string code0 code1 code2 code3 vdd vss ibias vout

* code complements
{% for bit in range(4) -%}
xinvn{{ bit }} code{{ bit }}_b code{{ bit }} vss vss sky130_fd_pr__nfet_01v8 w={{ logic.nw }} l={{ logic.l }} nf=1
xinvp{{ bit }} code{{ bit }}_b code{{ bit }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ logic.pw }} l={{ logic.l }} nf=1
{% endfor %}
* string current, mirrored from the core's bias diode into a pfet mirror
xmref pref ibias vss vss sky130_fd_pr__nfet_01v8 w={{ mirror.nw }} l={{ mirror.nl }} nf={{ mirror.nnf }}
xmpd pref pref vdd vdd sky130_fd_pr__pfet_01v8 w={{ mirror.pw }} l={{ mirror.pl }} nf={{ mirror.pnf }}
xmps tap1 pref vdd vdd sky130_fd_pr__pfet_01v8 w={{ mirror.pw }} l={{ mirror.pl }} nf={{ mirror.pnf }}

* string, tap 1 at the top; the bottom rests on a replica of the bias diode
{% for piece in pieces -%}
xr{{ piece.name }} {{ piece.high }} {{ piece.low }} vss sky130_fd_pr__res_high_po w={{ string.w }} l={{ piece.l }}
{% endfor -%}
xmbottom bottom bottom vss vss sky130_fd_pr__nfet_01v8 w={{ mirror.nw }} l={{ mirror.nl }} nf={{ mirror.nnf }}

* tap-select tree, code0 at the leaves
{% for gate in gates -%}
xt{{ gate.name }}n {{ gate.input }} {{ gate.nfet_gate }} {{ gate.output }} vss sky130_fd_pr__nfet_01v8 w={{ logic.tw }} l={{ logic.l }} nf=1
xt{{ gate.name }}p {{ gate.input }} {{ gate.pfet_gate }} {{ gate.output }} vdd sky130_fd_pr__pfet_01v8 w={{ logic.tw }} l={{ logic.l }} nf=1
{% endfor -%}
.ends dac_string
