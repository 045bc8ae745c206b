* {{ cell }} bench: output level at each of the 16 codes, alone
* rendered by busora netlist from {{ source }}; the code pins are driven at 0 V and vdd, an nfet diode at the
* core's bias diode size ({{ bias.w }}/{{ bias.l }} um) takes the reference current in place of the core, and the
* output is left open

vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
xref ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w={{ bias.w }} l={{ bias.l }} nf={{ bias.nf }}
xdac code0 code1 code2 code3 vdd 0 ibias vout {{ cell }}
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0

.control
set num_threads=1
echo code vout > dac_sweep.txt
let code = 0
op
let supply = v(vdd)
set supply_level = $&supply

while code < 16
  let bit0 = $supply_level * (code - 2 * floor(code / 2))
  let bit1 = $supply_level * (floor(code / 2) - 2 * floor(code / 4))
  let bit2 = $supply_level * (floor(code / 4) - 2 * floor(code / 8))
  let bit3 = $supply_level * floor(code / 8)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  op
  let level = v(vout)
  echo "$&code $&level" >> dac_sweep.txt
  let code = code + 1
end
.endc
.end
