* idle_macro: the macro at rest, code 10, nominal trim, for the offset and supply decks
.include ../circuits/tuning_loop.sp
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
* code 10, trim code 6 (0110)
xdut ip in op on vdd 0 iref vcm vdd vdd vdd vdd vdd 0 vdd vdd 0 vt tatrim
clp op 0 1p
cln on 0 1p

* Settled state from a transient, since an operating point that fails falls back silently
.option klu
.tran 10n 4u
