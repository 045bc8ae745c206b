* ctle distortion bench: 200 mVpp differential sine at 100 MHz, codes 0 and 15
* Each input swings 50 mV peak about vcm_in in antiphase. Five periods settle, then five
* whole periods are resampled at a 50 ps step for the DFT in busora.thd.

vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
vinp inp_src 0 dc {vcm_in} sin({vcm_in} 0.05 100e6)
vinn inn_src 0 dc {vcm_in} sin({vcm_in} -0.05 100e6)
rsp inp_src inp {rs_in}
rsn inn_src inn {rs_in}
vcode vctl 0 dc {vdd}
xdut vdd 0 inp inn outp outn ibias vctl ctle
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
set wr_singlescale
save v(outp) v(outn)

* code 0
tran 50p 100n 50n 50p
let vout = v(outp) - v(outn)
linearize vout
wrdata thd_code0.txt vout

* code 15
alter vcode dc = 0
tran 50p 100n 50n 50p
let vout = v(outp) - v(outn)
linearize vout
wrdata thd_code15.txt vout
.endc
.end
