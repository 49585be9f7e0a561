* bias copies: every copy over iref with its drain held at 1.0 V, 10 uA in
iiref vdd iref dc 10u
vdd vdd 0 dc {vdd}

* DRAINS AT THE LEVEL OF THE BIAS PINS THEY FEED
vib1 ib1 0 dc 1.0
vib2 ib2 0 dc 1.0
vib3 ib3 0 dc 1.0
vibloop ibloop 0 dc 1.0

xdut iref ib1 ib2 ib3 ibloop vdd 0 bias

.control
set num_threads=1
op
let ib1_over_iref = -i(vib1) / 10u
let ib2_over_iref = -i(vib2) / 10u
let ib3_over_iref = -i(vib3) / 10u
let ibloop_over_iref = -i(vibloop) / 10u
let error1 = abs(i(vib1) / (2 * i(vibloop)) - 1)
let error2 = abs(i(vib2) / (2 * i(vibloop)) - 1)
let error3 = abs(i(vib3) / (2 * i(vibloop)) - 1)
let copy_error_pct = 100 * max(max(error1, error2), error3)
print ib1_over_iref ib2_over_iref ib3_over_iref ibloop_over_iref
print copy_error_pct
.endc
.end
