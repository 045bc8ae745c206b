* ctle dc bench: operating point at the 16 stand-in boost levels

vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
vinp inp_src 0 dc {vcm_in}
vinn inn_src 0 dc {vcm_in}
rsp inp_src inp {rs_in}
rsn inn_src inn {rs_in}
vcode vctl 0 dc {vdd}
xdut vdd 0 inp inn outp outn ibias vctl ctle
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
echo code vctl idd voutp voutn vsp vsn > dc_op.txt
let code = 0

* iref is fed from vsupply, so -i(vsupply) already carries the reference current
op
let idd = -i(vsupply)
let vctl_level = v(vctl)
let voutp = v(outp)
let voutn = v(outn)
let vsp = v(xdut.sp)
let vsn = v(xdut.sn)
echo "$&code $&vctl_level $&idd $&voutp $&voutn $&vsp $&vsn" >> dc_op.txt
let code = code + 1

foreach level 1.45 1.35 1.3 1.275 1.25 1.225 1.2 1.175 1.15 1.125 1.1 1.07 1.04 1.0 0
  alter vcode dc = $level
  op
  let idd = -i(vsupply)
  let vctl_level = v(vctl)
  let voutp = v(outp)
  let voutn = v(outn)
  let vsp = v(xdut.sp)
  let vsn = v(xdut.sn)
  echo "$&code $&vctl_level $&idd $&voutp $&voutn $&vsp $&vsn" >> dc_op.txt
  let code = code + 1
end
.endc
.end
