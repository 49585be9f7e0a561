* biquad_q052 gain: passband gain of the section alone at 100 kHz, code 10
vdd vdd 0 dc {vdd}
vcm vcm 0 dc 0.5
vtune vtune 0 dc 1.3
iib ib 0 dc 20u

* SOURCE, 100 OHM DIFFERENTIAL
vsp sp 0 dc 0.5 ac 0.5
vsn sn 0 dc 0.5 ac 0.5 180
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn vtune vdd vdd vdd vdd vdd m1p m1n m2p m2n m3p m3n vcm ib vdd 0 biquad_q052

* POCKET JUNCTIONS, AS ESTIMATED IN THE MACRO
cjm1p m1p vdd 38.7f
cjm1n m1n vdd 38.7f
cjm2p m2p vdd 38.7f
cjm2n m2n vdd 38.7f
cjm3p m3p vdd 38.7f
cjm3n m3n vdd 38.7f

* LOAD, THE MACRO'S OUTPUT PINS: this is the last section, whose next stage
* is the specification's 1 pF per side
clp outp 0 1p
cln outn 0 1p

.option klu
.control
set num_threads=1
ac lin 1 100k 100k
let gain_db = db(v(outp) - v(outn))
print gain_db
.endc
.end
