* supply: idle supply current, nominal trim, code 10
.include idle_macro.sp

.control
run
meas tran idd avg i(vdd) from=3u to=4u
let idd_ma = -idd * 1000
print idd_ma
.endc
.end
