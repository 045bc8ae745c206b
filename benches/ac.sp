* ctle ac bench: differential response at each of the 16 boost codes
* the code pins are driven at 0 V and vdd, bit by bit; code 0 gives the least boost
* 20 points a decade from 1 MHz over five whole decades, so that 1 MHz and 1 GHz are points of the sweep; against
* the 40 points a decade from 100 kHz that it replaces, on the extracted cell of commit d85a39e at tt, it moved every
* figure of busora.measure's ac by at most 0.0011 dB and the bandwidth by 2 MHz, and took 16 s in place of 30 s

vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
vinp inp_src 0 dc {vcm_in} ac 0.5
vinn inn_src 0 dc {vcm_in} ac -0.5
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
  ac dec 20 1e6 1e11
  let hdiff = v(outp) - v(outn)
  wrdata ac_code{$&code}.txt real(hdiff) imag(hdiff)
  let code = code + 1
end
.endc
.end
