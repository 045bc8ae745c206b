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
* reference current, mirrored from the core's bias diode into a pfet mirror
xmref pref ibias vss vss sky130_fd_pr__nfet_01v8 w={{ mirror.nw }} l={{ mirror.nl }} nf={{ mirror.nnf }}
xmpd pref pref vdd vdd sky130_fd_pr__pfet_01v8 w={{ mirror.pw }} l={{ mirror.pl }} nf={{ mirror.pnf }}
xmps ref_h pref vdd vdd sky130_fd_pr__pfet_01v8 w={{ mirror.pw }} l={{ mirror.pl }} nf={{ mirror.pnf }}

* window string, ref_h at the top; the bottom rests on a replica of the bias diode
{% for piece in string -%}
xr{{ piece.name }} {{ piece.high }} {{ piece.low }} vss sky130_fd_pr__res_high_po w={{ resistor.w }} l={{ piece.l }}
{% endfor -%}
xmbottom bottom bottom vss vss sky130_fd_pr__nfet_01v8 w={{ mirror.nw }} l={{ mirror.nl }} nf={{ mirror.nnf }}

* followers for vh and vl
{% for side in ("h", "l") -%}
xo{{ side }}tail t{{ side }} ibias vss vss sky130_fd_pr__nfet_01v8 w={{ ota.tw }} l={{ ota.tl }} nf={{ ota.tnf }}
xo{{ side }}inp d{{ side }} ref_{{ side }} t{{ side }} vss sky130_fd_pr__nfet_01v8 w={{ ota.iw }} l={{ ota.il }} nf={{ ota.inf }}
xo{{ side }}inn v{{ side }} v{{ side }} t{{ side }} vss sky130_fd_pr__nfet_01v8 w={{ ota.iw }} l={{ ota.il }} nf={{ ota.inf }}
xo{{ side }}pd d{{ side }} d{{ side }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ ota.pw }} l={{ ota.pl }} nf={{ ota.pnf }}
xo{{ side }}po v{{ side }} d{{ side }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ ota.pw }} l={{ ota.pl }} nf={{ ota.pnf }}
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
.ends dac_r2r
