* tuning_loop replica: settled replica drop at trim codes 0, 6 and 15
vdd vdd 0 dc {vdd}
vcm vcm 0 dc 0.5

* CODE 0
iib0 ib0 0 dc 10u
x0 vt0 0 0 0 0 vcm ib0 mid0 vdd 0 tuning_loop
cjmid0 mid0 vdd 43f

* CODE 6
iib6 ib6 0 dc 10u
x6 vt6 0 vdd vdd 0 vcm ib6 mid6 vdd 0 tuning_loop
cjmid6 mid6 vdd 43f

* CODE 15
iib15 ib15 0 dc 10u
x15 vt15 vdd vdd vdd vdd vcm ib15 mid15 vdd 0 tuning_loop
cjmid15 mid15 vdd 43f

.option klu
.control
set num_threads=1
save v(x0.replica_top) v(x0.return) v(x6.replica_top) v(x6.return) v(x15.replica_top) v(x15.return) v(vt0) v(vt6) v(vt15)
tran 20n 40u
let d0 = v(x0.replica_top) - v(x0.return)
let d6 = v(x6.replica_top) - v(x6.return)
let d15 = v(x15.replica_top) - v(x15.return)
meas tran drop0 avg d0 from=35u to=40u
meas tran drop6 avg d6 from=35u to=40u
meas tran drop15 avg d15 from=35u to=40u
meas tran early6 avg d6 from=25u to=30u
meas tran vtune6 avg v(vt6) from=35u to=40u
let low = abs(drop0 / drop6 / (25 / 31) - 1)
let high = abs(drop15 / drop6 / (40 / 31) - 1)
let error_pct = 50 * (low + high + abs(low - high))
let drift_pct = 100 * abs(early6 / drop6 - 1)
print drop0 drop6 drop15 vtune6 drift_pct error_pct
.endc
.end
