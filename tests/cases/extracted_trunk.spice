* ctle source wiring in the form of a Magic rc extraction, written here with wires of round values so that
* the trunk and the RD and MD arms of each side can be worked by hand
* sp: the pair sources join at sp__s through 20 ohm each, then 20 ohm run to RD and 30 ohm to MD
* sn: RD hangs on one pair source and MD on the other, with 100 ohm between the two sources
.subckt ctle vdd vss inp inn outp outn ibias vctl
X0 outn inp sp__a1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.25
X1 sp__a2 inp outn vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.25
X2 outp inn sn__a1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.25
X3 sn__a2 inn outp vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.25
X4 sn__m vctl sp__m1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X5 sp__m2 vctl sn__m vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X6 net_tap sp__r vss sky130_fd_pr__res_high_po_2p85 l=0.7
X7 net_tap__b sn__r vss sky130_fd_pr__res_high_po_2p85 l=0.7
X8 sp__c sn__c sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 vdd outn vss sky130_fd_pr__res_high_po_2p85 l=4
X10 vdd outp vss sky130_fd_pr__res_high_po_2p85 l=4
X11 sp__t ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
X12 sn__t ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
Rw0 sp__a1 sp__s 20
Rw1 sp__a2 sp__s 20
Rw2 sp__s sp__r 20
Rw3 sp__s sp__m1 60
Rw4 sp__s sp__m2 60
Rw5 sp__s sp__c 4
Rw6 sp__s sp__t 1
Rw7 sn__a1 sn__r 12
Rw8 sn__a2 sn__m 8
Rw9 sn__a1 sn__a2 100
Rw10 sn__a1 sn__c 3
Rw11 sn__a2 sn__t 1
Rw12 net_tap net_tap__b 6
Cw0 sp__s sn__a1 10f
Cw1 outp outn 2f
.ends ctle
