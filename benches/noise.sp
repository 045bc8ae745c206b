* ctle noise bench: input-referred noise from 1 MHz to 1 GHz, code 15
* The source resistors stay in for their pole but are noiseless, so the figure is the core's own noise.

vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
vcm cm 0 dc {vcm_in}
vdiff diff 0 dc 0 ac 1
einp inp_src cm diff 0 0.5
einn inn_src cm diff 0 -0.5
rsp inp_src inp {rs_in} noisy=0
rsn inn_src inn {rs_in} noisy=0
xdut vdd 0 inp inn outp outn ibias code3 code2 code1 code0 ctle
vcode0 code0 0 dc {vdd}
vcode1 code1 0 dc {vdd}
vcode2 code2 0 dc {vdd}
vcode3 code3 0 dc {vdd}
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
* ngspice's noise analysis does not run under KLU, which the extracted cell's runs use
option sparse
noise v(outp,outn) vdiff dec 40 1e6 1e9
setplot noise2
let vn_in_uvrms = inoise_total * 1e6
print vn_in_uvrms
.endc
.end
