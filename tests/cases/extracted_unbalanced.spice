* ctle wiring capacitance, trimmed by hand from a Magic extraction of the first block to the C lines on inp, inn, outp, outn, sp and sn
.subckt ctle vdd vss inp inn outp outn ibias vctl
Cw1 ibias sn 2.7034e-14
Cw2 ibias sp 2.82668e-14
Cw5 inn inp 3.3818e-16
Cw6 inn outn 5.7e-17
Cw7 inn outp 1.08455e-15
Cw8 inn sn 1.17734e-15
Cw9 inn sp 6.304e-17
Cw10 inn vss 1.90403e-15
Cw11 inp outn 1.531e-15
Cw12 inp outp 3.1506e-16
Cw13 inp sn 1.7024e-16
Cw14 inp sp 9.6358e-16
Cw15 inp vss 2.21242e-15
Cw16 net_n4_475_11_87 sn 3.1897e-16
Cw17 net_n4_475_11_87 sp 3.5712e-16
Cw20 outn outp 1.46849e-15
Cw21 outn sn 5.7622e-16
Cw22 outn sp 6.79415e-15
Cw23 outn vss 3.15396e-15
Cw24 outp sn 6.81339e-15
Cw25 outp sp 1.09962e-15
Cw26 outp vss 2.05109e-15
Cw27 sn sp 4.68424e-14
Cw28 sn vctl 6.5017e-16
Cw29 sn vss 3.96334e-14
Cw30 sp vctl 6.0364e-16
Cw31 sp vss 4.14154e-14
.ends ctle
