* biquad_q071: balanced Rauch low-pass section, Q = 0.707
.subckt biquad_q071 inp inn outp outn vtune ch0 ch1 ch2 ch3 ch4 m1p m1n m2p m2n m3p m3n vcm ib vdd vss
* R1 = R2 = R3, each one triode_res of ten units. C1 and C2 come from the
* predistortion at 7.5 MHz and the noise integral of design/sections.py,
* scaled by its MACRO_SCALE so that the typical macro trims to code 6.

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
xc1 xp xn sky130_fd_pr__cap_mim_m3_1 w=72.72 l=72.72  $ 10.621 pF
xc2p sp outn sky130_fd_pr__cap_mim_m3_1 w=48.82 l=48.82  $ 4.797 pF
xc2n sn outp sky130_fd_pr__cap_mim_m3_1 w=48.82 l=48.82

* AMPLIFIER
* Each side feeds back from the opposite output, so the section keeps the
* sense of its input: outp follows inp.
xamp sp sn outp outn vcm ib vdd vss fd_amp_lite

* ESTIMATED WIRE LOADS
* This section stays a schematic. Its loads are scaled from the extraction of
* biquad_q193, whose xp and xn carry 1.58 pF each for 13,800 um2 of C1 split
* in two, whose outputs carry 0.6 pF (0.2 pF of it C2's bottom plate) and whose
* amplifier inputs 0.4 pF. C1 is assumed split the same way here.
cwire_xp xp vss 608f
cwire_xn xn vss 608f
cwire_outp outp vss 950f
cwire_outn outn vss 950f
cwire_sp sp vss 400f
cwire_sn sn vss 400f
cwire_inp inp vss 15f
cwire_inn inn vss 15f
cwire_vtune vtune vss 120f
cwire_g6 g6 vss 60f
cwire_g7 g7 vss 60f
cwire_g8 g8 vss 60f
cwire_g9 g9 vss 60f
cwire_g10 g10 vss 60f
.ends biquad_q071
