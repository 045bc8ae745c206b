* R-2R boost DAC, rendered by busora from {{ source }}
* the ladder legs take the inverted code bits between two buffered levels vh and vl, so the output falls as the
* code rises; code 0 switches vdd onto MD's gate and code 15 switches vss onto it

.subckt dac_r2r code0 code1 code2 code3 vdd vss ibias vout

* code complements
{% for bit in range(4) -%}
xinvn{{ bit }} code{{ bit }}_b code{{ bit }} vss vss sky130_fd_pr__nfet_01v8 w={{ logic.nw }} l={{ logic.l }} nf=1
xinvp{{ bit }} code{{ bit }}_b code{{ bit }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ logic.pw }} l={{ logic.l }} nf=1
{% endfor %}
* end-code decoder
{% for device in decoder -%}
x{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.body }} sky130_fd_pr__{{ device.kind }}_01v8 w={{ device.w }} l={{ logic.l }} nf=1
{% endfor %}
* reference current, mirrored from the core's bias diode into a pfet diode
xmref pref ibias vss vss sky130_fd_pr__nfet_01v8 w={{ bias.nw }} l={{ bias.nl }} nf={{ bias.nnf }}
xmpd pref pref vdd vdd sky130_fd_pr__pfet_01v8 w={{ bias.pw }} l={{ bias.pl }} nf={{ bias.pnf }}

* vh and vl, each the ibias node times its divider's gain: an ota with its inputs at the ibias node drives an
* nfet sink against a pfet source, with a mim miller capacitor and a nulling resistor from the level to the
* sink's gate. the mim's bottom plate is on the level, whose load hides its parasitic.
{% for side in ("h", "l") -%}
xo{{ side }}tail t{{ side }} ibias vss vss sky130_fd_pr__nfet_01v8 w={{ bias.tw }} l={{ bias.tl }} nf={{ bias.tnf }}
xo{{ side }}ina a{{ side }} {{ sense[side] }} t{{ side }} vss sky130_fd_pr__nfet_01v8 w={{ ota.iw }} l={{ ota.il }} nf={{ ota.inf }}
xo{{ side }}inb o{{ side }} ibias t{{ side }} vss sky130_fd_pr__nfet_01v8 w={{ ota.iw }} l={{ ota.il }} nf={{ ota.inf }}
xo{{ side }}pa a{{ side }} a{{ side }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ ota.pw }} l={{ ota.pl }} nf={{ ota.pnf }}
xo{{ side }}pb o{{ side }} a{{ side }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ ota.pw }} l={{ ota.pl }} nf={{ ota.pnf }}
xo{{ side }}src v{{ side }} pref vdd vdd sky130_fd_pr__pfet_01v8 w={{ bias.sw[side] }} l={{ bias.pl }} nf={{ bias.snf[side] }}
xo{{ side }}sink v{{ side }} o{{ side }} vss vss sky130_fd_pr__nfet_01v8 w={{ sink.w }} l={{ sink.l }} nf={{ sink.nf }}
xo{{ side }}cap z{{ side }} v{{ side }} sky130_fd_pr__cap_mim_m3_1 w={{ cap.w }} l={{ cap.l }}
{% endfor %}
{% for piece in nulling -%}
xr{{ piece.name }} {{ piece.high }} {{ piece.low }} vss sky130_fd_pr__res_high_po w={{ resistor.w }} l={{ piece.l }}
{% endfor %}
* dividers, each from its level to the feedback tap and on to vss
{% for piece in dividers -%}
xr{{ piece.name }} {{ piece.high }} {{ piece.low }} vss sky130_fd_pr__res_high_po w={{ resistor.w }} l={{ piece.l }}
{% endfor %}
* leg switches, each leg to vh while its code bit is low
{% for bit in range(4) -%}
xs{{ bit }}hn s{{ bit }} code{{ bit }}_b vh vss sky130_fd_pr__nfet_01v8 w={{ switch.nw }} l={{ switch.l }} nf=1
xs{{ bit }}hp s{{ bit }} code{{ bit }} vh vdd sky130_fd_pr__pfet_01v8 w={{ switch.pw }} l={{ switch.l }} nf=1
xs{{ bit }}ln s{{ bit }} code{{ bit }} vl vss sky130_fd_pr__nfet_01v8 w={{ switch.nw }} l={{ switch.l }} nf=1
xs{{ bit }}lp s{{ bit }} code{{ bit }}_b vl vdd sky130_fd_pr__pfet_01v8 w={{ switch.pw }} l={{ switch.l }} nf=1
{% endfor -%}
* the termination's switch is always on and matches the leg switches' resistance
xstn st vdd vl vss sky130_fd_pr__nfet_01v8 w={{ switch.nw }} l={{ switch.l }} nf=1
xstp st vss vl vdd sky130_fd_pr__pfet_01v8 w={{ switch.pw }} l={{ switch.l }} nf=1

* ladder of equal units, lsb at n0, output at n3
{% for piece in ladder -%}
xl{{ piece.name }} {{ piece.high }} {{ piece.low }} vss sky130_fd_pr__res_high_po w={{ resistor.lw }} l={{ piece.l }}
{% endfor %}
* output switches
xpass n3 pass vout vss sky130_fd_pr__nfet_01v8 w={{ switch.nw }} l={{ switch.l }} nf=1
xpassp n3 pass_b vout vdd sky130_fd_pr__pfet_01v8 w={{ switch.pw }} l={{ switch.l }} nf=1
xtop vout zero_b vdd vdd sky130_fd_pr__pfet_01v8 w={{ logic.ew }} l={{ logic.l }} nf=1
xbottom vout full vss vss sky130_fd_pr__nfet_01v8 w={{ logic.ew }} l={{ logic.l }} nf=1
{% for line in probe %}
{{ line }}
{% endfor -%}
.ends dac_r2r
