* ctle dc bench: operating point at each of the 16 boost codes
* vctl is the DAC's output on MD's gate, labelled in the top cell

vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
vinp inp_src 0 dc {vcm_in}
vinn inn_src 0 dc {vcm_in}
rsp inp_src inp {rs_in}
rsn inn_src inn {rs_in}
xdut vdd 0 inp inn outp outn ibias code3 code2 code1 code0 ctle
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
echo code vctl idd voutp voutn vsp vsn > dc_op.txt
let code = 0
op
let supply = v(vdd)
set supply_level = $&supply

* iref is fed from vsupply, so -i(vsupply) already carries the reference current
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
  let idd = -i(vsupply)
  let vctl_level = v(xdut.vctl)
  let voutp = v(outp)
  let voutn = v(outn)
  let vsp = v(xdut.sp)
  let vsn = v(xdut.sn)
  echo "$&code $&vctl_level $&idd $&voutp $&voutn $&vsp $&vsn" >> dc_op.txt
  let code = code + 1
end
.endc
.end
