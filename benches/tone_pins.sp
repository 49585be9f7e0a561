* tone_pins: capacitance that the idle tone source adds to each input pin
vdd vdd 0 dc {vdd}
iref 0 iref dc 10u
xbias_diode iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsp sp 0 dc 0.5
vsn sn 0 dc 0.5
rsp sp ip 1meg
rsn sn in 1meg
xtone ip in 0 vdd 0 vdd iref vdd 0 tone_source
* 1 A of AC current into each pin, in separate runs of the same deck
iinp 0 ip dc 0 ac 1
iinn 0 in dc 0 ac 0

.control
set num_threads=1
ac lin 1 10meg 10meg
let cap_p = imag(1 / v(ip)) / (2 * pi * 10e6)
alter iinp ac = 0
alter iinn ac = 1
ac lin 1 10meg 10meg
let cap_n = imag(1 / v(in)) / (2 * pi * 10e6)
let pin_cap_ff = max(ac1.cap_p, cap_n) * 1e15
print pin_cap_ff
.endc
.end
