* biquad_q052: balanced Rauch low-pass section, Q = 0.518
.subckt biquad_q052 inp inn outp outn vtune ch0 ch1 ch2 ch3 ch4 m1p m1n m2p m2n m3p m3n vcm ib vdd vss
* R1 = R2 = R3, each one triode_res of ten units. C1 and C2 come from the
* predistortion at 7.5 MHz and the noise integral of design/sections.py,
* scaled by its MACRO_SCALE so that the trim window spans the corners.

* CHANNEL GATES
xg6 ch0 g6 vtune vdd vss gate_switch
xg7 ch1 g7 vtune vdd vss gate_switch
xg8 ch2 g8 vtune vdd vss gate_switch
xg9 ch3 g9 vtune vdd vss gate_switch
xg10 ch4 g10 vtune vdd vss gate_switch

* RESISTORS
xr1p inp xp m1p vtune g6 g7 g8 g9 g10 triode_res
xr1n inn xn m1n vtune g6 g7 g8 g9 g10 triode_res
xr2p xp outn m2p vtune g6 g7 g8 g9 g10 triode_res
xr2n xn outp m2n vtune g6 g7 g8 g9 g10 triode_res
xr3p xp sp m3p vtune g6 g7 g8 g9 g10 triode_res
xr3n xn sn m3n vtune g6 g7 g8 g9 g10 triode_res

* CAPACITORS
* One MIM unit, 12.23 um square (307.20 fF at tt by the kit's model), repeated:
* 25 units give C1 7.680 pF and 21 units C2 6.451 pF. The unit was 12.365 um
* (313.93 fF) until the sections were drawn; their wiring slowed the trimmed
* macro by about 2 %, and the capacitor scale of design/sections.py fell by
* 0.9786, the unit's capacitance with it. C1 is split 13 + 12 with
* the plates of the second half swapped, so that the bottom-plate
* loads on xp and xn differ by one unit only.
xc1a1 xp xn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1a2 xp xn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1a3 xp xn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1a4 xp xn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1a5 xp xn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1a6 xp xn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1a7 xp xn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1a8 xp xn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1a9 xp xn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1a10 xp xn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1a11 xp xn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1a12 xp xn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1a13 xp xn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1b1 xn xp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1b2 xn xp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1b3 xn xp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1b4 xn xp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1b5 xn xp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1b6 xn xp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1b7 xn xp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1b8 xn xp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1b9 xn xp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1b10 xn xp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1b11 xn xp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc1b12 xn xp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p1 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p2 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p3 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p4 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p5 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p6 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p7 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p8 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p9 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p10 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p11 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p12 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p13 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p14 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p15 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p16 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p17 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p18 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p19 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p20 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2p21 sp outn sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n1 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n2 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n3 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n4 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n5 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n6 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n7 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n8 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n9 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n10 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n11 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n12 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n13 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n14 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n15 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n16 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n17 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n18 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n19 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n20 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23
xc2n21 sn outp sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23

* AMPLIFIER
* Each side feeds back from the opposite output, so the section keeps the
* sense of its input: outp follows inp.
xamp sp sn outp outn vcm ib vdd vss fd_amp_lite
.ends biquad_q052
