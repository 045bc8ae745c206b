* ctle offset bench: differential input that nulls the output, codes 0 and 15

vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
vcm cm 0 dc {vcm_in}
vdiff diff 0 dc 0
einp inp_src cm diff 0 0.5
einn inn_src cm diff 0 -0.5
rsp inp_src inp {rs_in}
rsn inn_src inn {rs_in}
vcode vctl 0 dc {vdd}
xdut vdd 0 inp inn outp outn ibias vctl ctle
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
set wr_singlescale

* code 0
dc vdiff -0.05 0.05 0.5m
let vout = v(outp) - v(outn)
wrdata offset_code0.txt vout

* code 15
alter vcode dc = 0
dc vdiff -0.05 0.05 0.5m
let vout = v(outp) - v(outn)
wrdata offset_code15.txt vout
.endc
.end
