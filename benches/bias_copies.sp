* bias copies: every copy over iref with its drain on the diode that loads it in the macro, 10 uA in
iiref vdd iref dc 10u
vdd vdd 0 dc {vdd}

* LOADS AS IN THE MACRO
* Each copy sinks from the reference diode of the block that it feeds, so its
* drain sits where that diode holds it at the corner and the row sees the
* copies' channel-length modulation against the diode at iref.
vsense1 ib1 ib1s dc 0
vsense2 ib2 ib2s dc 0
vsense3 ib3 ib3s dc 0
vsenseloop ibloop ibloops dc 0
xload1 ib1s ib1s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload2 ib2s ib2s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload3 ib3s ib3s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xloadloop ibloops ibloops vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=16 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

xdut iref ib1 ib2 ib3 ibloop vdd 0 bias

.control
set num_threads=1
op
let ib1_over_iref = -i(vsense1) / 10u
let ib2_over_iref = -i(vsense2) / 10u
let ib3_over_iref = -i(vsense3) / 10u
let ibloop_over_iref = -i(vsenseloop) / 10u
let drain1_minus_diode_mv = 1000 * (v(ib1) - v(iref))
let drainloop_minus_diode_mv = 1000 * (v(ibloop) - v(iref))
let error1 = abs(ib1_over_iref / 2 - 1)
let error2 = abs(ib2_over_iref / 2 - 1)
let error3 = abs(ib3_over_iref / 2 - 1)
let errorloop = abs(ibloop_over_iref - 1)
let copy_error_pct = 100 * max(max(max(error1, error2), error3), errorloop)
print ib1_over_iref ib2_over_iref ib3_over_iref ibloop_over_iref
print drain1_minus_diode_mv drainloop_minus_diode_mv
print copy_error_pct
.endc
.end
