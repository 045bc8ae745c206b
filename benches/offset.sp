* ctle offset bench: differential input that nulls the output, codes 0 and 15
* the input is swept 25 mV each way in 5 mV steps, some ten times the offset sigma, and the null is interpolated
* between the steps, over which the transfer is straight to well under 10 uV

vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
vcm cm 0 dc {vcm_in}
vdiff diff 0 dc 0
einp inp_src cm diff 0 0.5
einn inn_src cm diff 0 -0.5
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
set wr_singlescale
op
let supply = v(vdd)
set supply_level = $&supply

* code 0
dc vdiff -0.025 0.025 5m
let vout = v(outp) - v(outn)
wrdata offset_code0.txt vout

* code 15
alter vcode0 dc = $supply_level
alter vcode1 dc = $supply_level
alter vcode2 dc = $supply_level
alter vcode3 dc = $supply_level
dc vdiff -0.025 0.025 5m
let vout = v(outp) - v(outn)
wrdata offset_code15.txt vout
.endc
.end
