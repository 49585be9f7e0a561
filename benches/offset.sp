* offset: differential output offset, nominal trim, code 10
.include idle_macro.sp

.control
run
let vdiff = v(op) - v(on)
meas tran vod avg vdiff from=3u to=4u
let vos_mv = abs(vod) * 1000
print vos_mv
.endc
.end
