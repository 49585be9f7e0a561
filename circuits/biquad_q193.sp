* biquad_q193: balanced Rauch low-pass section, Q = 1.932
.subckt biquad_q193 inp inn outp outn vtune ch0 ch1 ch2 ch3 ch4 m1p m1n m2p m2n m3p m3n vcm ib vdd vss
* R1 = R2 = R3, each one triode_res of ten units. C1 and C2 come from the
* predistortion at 7.5 MHz and the noise integral of design/sections.py,
* scaled by its MACRO_SCALE so that the trim window spans the corners.
* The section absorbs the 50 ohm per side of the source in R1: C1 and C2 are fitted with it in place.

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
* One MIM unit, 11.79 um square (285.77 fF at tt by the kit's model), repeated:
* 97 units give C1 27.72 pF and 6 units C2 1.715 pF. The unit was 11.92 um
* (292.02 fF) until the sections were drawn, whose wiring slowed the trimmed
* macro by about 2 %; the capacitor scale of design/sections.py then fell by
* 0.9786, the unit's capacitance with it, and both C1/C2 and the unit counts stayed.
* Half of C1 (48 of 97 units) has its plates swapped, so that the bottom-plate
* loads on xp and xn differ by one unit only.
xc1a1 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a2 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a3 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a4 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a5 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a6 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a7 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a8 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a9 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a10 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a11 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a12 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a13 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a14 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a15 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a16 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a17 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a18 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a19 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a20 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a21 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a22 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a23 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a24 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a25 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a26 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a27 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a28 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a29 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a30 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a31 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a32 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a33 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a34 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a35 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a36 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a37 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a38 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a39 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a40 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a41 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a42 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a43 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a44 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a45 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a46 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a47 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a48 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1a49 xp xn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b1 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b2 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b3 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b4 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b5 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b6 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b7 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b8 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b9 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b10 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b11 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b12 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b13 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b14 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b15 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b16 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b17 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b18 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b19 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b20 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b21 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b22 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b23 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b24 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b25 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b26 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b27 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b28 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b29 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b30 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b31 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b32 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b33 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b34 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b35 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b36 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b37 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b38 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b39 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b40 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b41 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b42 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b43 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b44 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b45 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b46 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b47 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc1b48 xn xp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc2p1 sp outn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc2p2 sp outn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc2p3 sp outn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc2p4 sp outn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc2p5 sp outn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc2p6 sp outn sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc2n1 sn outp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc2n2 sn outp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc2n3 sn outp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc2n4 sn outp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc2n5 sn outp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79
xc2n6 sn outp sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79

* AMPLIFIER
* Each side feeds back from the opposite output, so the section keeps the
* sense of its input: outp follows inp.
xamp sp sn outp outn vcm ib vdd vss fd_amp
.ends biquad_q193
