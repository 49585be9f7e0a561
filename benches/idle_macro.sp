* idle_macro: the macro at rest, code 10, nominal trim, for the offset and supply decks
.include ../circuits/tatrim.sp
.include ../circuits/selftrim_idle.sp

.param vdd=1.8
vdd vdd 0 dc {vdd}
vcm vcm 0 dc 0.5
vsp sp 0 dc 0.5
vsn sn 0 dc 0.5
rsp sp ip 50
rsn sn in 50
iref 0 iref dc 10u
* code 10, trim code 7 (0111), self-trim at rest
xdut ip in op on vdd 0 iref vcm vdd vdd vdd vdd vdd vdd vdd vdd 0 vt 0 0 0 0 cd ce cc0 cc1 cc2 cc3 tatrim
clp op 0 1p
cln on 0 1p
* fd_amp_lite has a latched state with its outputs at vdd, so the operating point starts at the common mode
.nodeset v(xdut.a1p)=0.5 v(xdut.a1n)=0.5 v(xdut.a2p)=0.5 v(xdut.a2n)=0.5 v(op)=0.5 v(on)=0.5
+ v(xdut.xs1.sp)=0.5 v(xdut.xs1.sn)=0.5 v(xdut.xs2.sp)=0.5 v(xdut.xs2.sn)=0.5 v(xdut.xs3.sp)=0.5 v(xdut.xs3.sn)=0.5

* Settled state from a transient, since an operating point that fails falls back silently
.option klu
.tran 10n 4u
