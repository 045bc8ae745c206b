* ctle distortion bench: 200 mVpp differential sine at 100 MHz, codes 0 and 15
* Each input swings 50 mV peak about vcm_in in antiphase. Five periods settle, then five
* whole periods are resampled at a 50 ps step for the DFT in busora.thd.

vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
vinp inp_src 0 dc {vcm_in} sin({vcm_in} 0.05 100e6)
vinn inn_src 0 dc {vcm_in} sin({vcm_in} -0.05 100e6)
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
save v(outp) v(outn)

* code 0
tran 50p 100n 50n 50p
let vout = v(outp) - v(outn)
linearize vout
wrdata thd_code0.txt vout

* code 15
alter vcode0 dc = $supply_level
alter vcode1 dc = $supply_level
alter vcode2 dc = $supply_level
alter vcode3 dc = $supply_level
tran 50p 100n 50n 50p
let vout = v(outp) - v(outn)
linearize vout
wrdata thd_code15.txt vout
.endc
.end
