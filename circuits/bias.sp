* bias: reference current distribution
.subckt bias iref ib1 ib2 ib3 ibloop vdd vss
* iref (10 uA) flows into the diode. Every copy is a repeated instance of the
* diode device, so the ratios hold in mismatch. Long L keeps the copies close
* although their drains sit 0.3 to 0.5 V above the diode.

* DIODE
xd iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* AMPLIFIER COPIES, 20 UA EACH
xa1 ib1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1 ib1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2 ib2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2 ib2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3 ib3 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3 ib3 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TUNING LOOP COPY, 10 UA
xl ibloop iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
