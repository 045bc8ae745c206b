* current-steering boost DAC, rendered by busora from {{ source }}
* pfet units mirrored from a copy of the core's bias diode steer current into a res_high_po string over an nfet
* diode; codes 0 and 15 switch vout to a rail

.subckt dac_current code0 code1 code2 code3 vdd vss ibias vout

* end-code decoder
{% for device in decoder -%}
x{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ 'vss' if device.kind == 'n' else 'vdd' }} sky130_fd_pr__{{ device.kind }}fet_01v8 w={{ logic.nw if device.kind == 'n' else logic.pw }} l={{ logic.l }} nf=1
{% endfor %}
* output switches
xpullup vout zero_b vdd vdd sky130_fd_pr__pfet_01v8 w={{ logic.pw }} l={{ logic.l }} nf=1
xpulldown vout full vss vss sky130_fd_pr__nfet_01v8 w={{ logic.nw }} l={{ logic.l }} nf=1
xpassn level middle vout vss sky130_fd_pr__nfet_01v8 w={{ logic.nw }} l={{ logic.l }} nf=1
xpassp level middle_b vout vdd sky130_fd_pr__pfet_01v8 w={{ logic.pw }} l={{ logic.l }} nf=1

* reference and the units' pfet diode
xreference pbias ibias vss vss sky130_fd_pr__nfet_01v8 w={{ reference.w }} l={{ reference.l }} nf=1
{% for index in range(diode_count) -%}
xdiode{{ index }} pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={{ unit.w }} l={{ unit.l }} nf=1
{% endfor %}
* weighted units, each group switched on while its code bit is low
{% for group in groups -%}
{% for index in range(group.count) -%}
xu{{ group.name }}_{{ index }} {{ group.node }} pbias vdd vdd sky130_fd_pr__pfet_01v8 w={{ unit.w }} l={{ unit.l }} nf=1
{% endfor -%}
{% if group.gate -%}
xs{{ group.name }} level {{ group.gate }} {{ group.node }} vdd sky130_fd_pr__pfet_01v8 w={{ group.switch_w }} l={{ logic.l }} nf=1
{% endif -%}
{% endfor %}
* load: res_high_po pieces above a diode of the bias diode's length
{% for piece in pieces -%}
xr{{ piece.name }} {{ piece.high }} {{ piece.low }} vss sky130_fd_pr__res_high_po w={{ load.rw }} l={{ piece.l }}
{% endfor -%}
xmload bottom bottom vss vss sky130_fd_pr__nfet_01v8 w={{ load.w }} l={{ load.l }} nf={{ load.nf }}
.ends dac_current
