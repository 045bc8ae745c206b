* ctle ac bench: differential response at the 16 stand-in boost levels
* vctl stands in for the boost DAC until it is built; code 0 is vdd and code 15 is 0 V.
* The levels between were graded at tt for roughly equal peaking steps.

vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
vinp inp_src 0 dc {vcm_in} ac 0.5
vinn inn_src 0 dc {vcm_in} ac -0.5
rsp inp_src inp {rs_in}
rsn inn_src inn {rs_in}
vcode vctl 0 dc {vdd}
xdut vdd 0 inp inn outp outn ibias vctl ctle
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
set wr_singlescale
let code = 1

ac dec 40 1e5 50e9
let hdiff = v(outp) - v(outn)
wrdata ac_code0.txt real(hdiff) imag(hdiff)

foreach level 1.45 1.35 1.3 1.275 1.25 1.225 1.2 1.175 1.15 1.125 1.1 1.07 1.04 1.0 0
  alter vcode dc = $level
  ac dec 40 1e5 50e9
  let hdiff = v(outp) - v(outn)
  wrdata ac_code{$&code}.txt real(hdiff) imag(hdiff)
  let code = code + 1
end
.endc
.end
