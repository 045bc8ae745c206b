* dac_r2r bench: output level at each of the 16 codes, fed from the bias node of the ctle cell
* the code pins are driven at 0 V and vdd; the ctle cell, at code 0, supplies the ibias node, and the output is left open

vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
vinp inp 0 dc {vcm_in}
vinn inn 0 dc {vcm_in}
xdut vdd 0 inp inn outp outn ibias 0 0 0 0 ctle
xdac code0 code1 code2 code3 vdd 0 ibias vout dac_r2r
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
