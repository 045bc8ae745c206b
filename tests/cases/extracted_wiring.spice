* ctle wiring in the form of a Magic rc extraction, written here with wires of round values so that
* the series resistance and the half-circuit capacitance can be worked by hand
.subckt ctle vdd vss inp inn outp outn ibias vctl
X0 outn inp sp__a1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.25
X1 sp__a2 inp outn vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.25
X2 outp inn sn__a1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.25
X3 sn__a2 inn outp vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.25
X4 sn__m vctl sp__m vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X5 net_tap sp__r vss sky130_fd_pr__res_high_po_2p85 l=0.7
X6 net_tap__b sn__r vss sky130_fd_pr__res_high_po_2p85 l=0.7
X7 sp__c sn__c sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 vdd outn vss sky130_fd_pr__res_high_po_2p85 l=4
X9 vdd outp vss sky130_fd_pr__res_high_po_2p85 l=4
X10 sp__t ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
X11 sn__t ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
Rw0 sp__a1 sp 2
Rw1 sp__a2 sp 2
Rw2 sp sp__m 3
Rw3 sp sp__r 5
Rw4 sp sp__c 1
Rw5 sp sp__t 1
Rw6 sn__a1 sn 4
Rw7 sn__a2 sn 4
Rw8 sn sn__m 1
Rw9 sn sn__r 2
Rw10 sn sn__c 1
Rw11 sn sn__t 1
Rw12 net_tap net_tap__b 7
Rw13 ibias ibias__g 1000
Cw0 sp sn 10f
Cw1 sp vss 5f
Cw2 sn__t vss 7f
Cw3 sp__a1 sp 1f
Cw4 outp outn 2f
Cw5 outp vss 3f
Cw6 outn vss 1f
Cw7 outn sp__c 4f
.ends ctle
