* supply: idle supply current, nominal trim, code 10
.include ../circuits/tuning_loop.sp
.include ../circuits/biquad_q193.sp
.include ../circuits/biquad_q071.sp
.include ../circuits/biquad_q052.sp
.include ../circuits/tatrim.sp

.param vdd=1.8
vdd vdd 0 dc {vdd}
vcm vcm 0 dc 0.5
vsp sp 0 dc 0.5
vsn sn 0 dc 0.5
rsp sp ip 50
rsn sn in 50
iref 0 iref dc 10u
xdut ip in op on vdd 0 iref vcm vdd vdd vdd vdd vdd 0 vdd vdd 0 vt tatrim
clp op 0 1p
cln on 0 1p

.option klu
.tran 10n 4u
.control
run
meas tran idd avg i(vdd) from=3u to=4u
let idd_ma = -idd * 1000
print idd_ma
.endc
.end
