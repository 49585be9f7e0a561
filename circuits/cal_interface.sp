* cal_interface: self-trim enables, tone and LO drivers, trim code selection
.subckt cal_interface cal_en busy tone lo trial0 trial1 trial2 trial3 code0 code1 code2 code3 pin0 pin1 pin2 pin3 trim_src en en_b tone_d tone_db lo_d lo_db trim_eff0 trim_eff1 trim_eff2 trim_eff3 vdd vss
* d_cosim may hold the controller's outputs at mid-level before reset. Each
* enters through a NAND with cal_en or en, or through a transmission gate, so
* with cal_en and trim_src low none of them reaches an inverter's input.

* ENABLE
* en and en_b carry the detector's enables, about 50 fF each beyond this block
xen_nand_n1 enable_b cal_en en_nand_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_nand_n2 en_nand_s busy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_nand_p1 enable_b cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_nand_p2 enable_b busy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_inv_n en enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_inv_p en enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_b_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_b_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The selection takes its own pair, so the tree's edges stay off en
xsel_inv_n sel enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_inv_p sel enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel_b_inv_n sel_b sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_b_inv_p sel_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TONE DRIVER
xtone_nand_n1 tone_gated tone tone_nand_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtone_nand_n2 tone_nand_s en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtone_nand_p1 tone_gated tone vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtone_nand_p2 tone_gated en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The complement takes a transmission gate in place of the first inverter,
* so both sides pass three stages of nearly equal delay.
* pmos 2.5 to 3 times the nmos from here on. At 2 times the rising edges
* lagged the falling ones, and the pair parted by 23 ps at ss_cold. The last
* inverter sits at 2.75 times, between ss_cold and ss_hot, which pull the pair
* about 25 ps apart at any one ratio.
xtone_inv1_n tone_1 tone_gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtone_inv1_p tone_1 tone_gated vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtone_pass_n tone_gated vdd tone_1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtone_pass_p tone_gated vss tone_1b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtone_inv2_n tone_2 tone_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtone_inv2_p tone_2 tone_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xtone_inv2b_n tone_2b tone_1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtone_inv2b_p tone_2b tone_1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xtone_inv3_n tone_d tone_2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtone_inv3_p tone_d tone_2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xtone_inv3b_n tone_db tone_2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtone_inv3b_p tone_db tone_2b vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
* Cross-coupled pairs pull the crossings together, the last at 0.7 of the final inverter
xtone_keep2_n tone_2 tone_2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtone_keep2_p tone_2 tone_2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xtone_keep2b_n tone_2b tone_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtone_keep2b_p tone_2b tone_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xtone_keep3_n tone_d tone_db vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xtone_keep3_p tone_d tone_db vdd vdd sky130_fd_pr__pfet_01v8 w=3.85 l=0.15 ad=1.1165 as=1.1165 pd=8.28 ps=8.28
xtone_keep3b_n tone_db tone_d vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xtone_keep3b_p tone_db tone_d vdd vdd sky130_fd_pr__pfet_01v8 w=3.85 l=0.15 ad=1.1165 as=1.1165 pd=8.28 ps=8.28

* LO DRIVER, IDENTICAL TO THE TONE DRIVER
xlo_nand_n1 lo_gated lo lo_nand_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_nand_n2 lo_nand_s en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_nand_p1 lo_gated lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_nand_p2 lo_gated en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_inv1_n lo_1 lo_gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlo_inv1_p lo_1 lo_gated vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlo_pass_n lo_gated vdd lo_1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlo_pass_p lo_gated vss lo_1b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlo_inv2_n lo_2 lo_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo_inv2_p lo_2 lo_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xlo_inv2b_n lo_2b lo_1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo_inv2b_p lo_2b lo_1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xlo_inv3_n lo_d lo_2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_inv3_p lo_d lo_2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xlo_inv3b_n lo_db lo_2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_inv3b_p lo_db lo_2b vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xlo_keep2_n lo_2 lo_2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlo_keep2_p lo_2 lo_2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xlo_keep2b_n lo_2b lo_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlo_keep2b_p lo_2b lo_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xlo_keep3_n lo_d lo_db vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlo_keep3_p lo_d lo_db vdd vdd sky130_fd_pr__pfet_01v8 w=3.85 l=0.15 ad=1.1165 as=1.1165 pd=8.28 ps=8.28
xlo_keep3b_n lo_db lo_d vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlo_keep3b_p lo_db lo_d vdd vdd sky130_fd_pr__pfet_01v8 w=3.85 l=0.15 ad=1.1165 as=1.1165 pd=8.28 ps=8.28

* TRIM SELECTION
xsrc_inv_n trim_src_b trim_src vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc_inv_p trim_src_b trim_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Minimum gates, since the tree only feeds the loop's trim inverters. The
* last inverter drives their gates and about 200 fF of route.
* bit 0
xpin_pass0_n pin0 trim_src_b stored0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpin_pass0_p pin0 trim_src stored0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode_pass0_n code0 trim_src stored0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_pass0_p code0 trim_src_b stored0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstored_pass0_n stored0 sel_b picked0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstored_pass0_p stored0 sel picked0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrial_pass0_n trial0 sel picked0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrial_pass0_p trial0 sel_b picked0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim_inv0_n picked0_b picked0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim_inv0_p picked0_b picked0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim_drv0_n trim_eff0 picked0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_drv0_p trim_eff0 picked0_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1
xpin_pass1_n pin1 trim_src_b stored1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpin_pass1_p pin1 trim_src stored1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode_pass1_n code1 trim_src stored1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_pass1_p code1 trim_src_b stored1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstored_pass1_n stored1 sel_b picked1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstored_pass1_p stored1 sel picked1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrial_pass1_n trial1 sel picked1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrial_pass1_p trial1 sel_b picked1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim_inv1_n picked1_b picked1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim_inv1_p picked1_b picked1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim_drv1_n trim_eff1 picked1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_drv1_p trim_eff1 picked1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 2
xpin_pass2_n pin2 trim_src_b stored2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpin_pass2_p pin2 trim_src stored2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode_pass2_n code2 trim_src stored2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_pass2_p code2 trim_src_b stored2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstored_pass2_n stored2 sel_b picked2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstored_pass2_p stored2 sel picked2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrial_pass2_n trial2 sel picked2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrial_pass2_p trial2 sel_b picked2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim_inv2_n picked2_b picked2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim_inv2_p picked2_b picked2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim_drv2_n trim_eff2 picked2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_drv2_p trim_eff2 picked2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 3
xpin_pass3_n pin3 trim_src_b stored3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpin_pass3_p pin3 trim_src stored3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode_pass3_n code3 trim_src stored3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_pass3_p code3 trim_src_b stored3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstored_pass3_n stored3 sel_b picked3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstored_pass3_p stored3 sel picked3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrial_pass3_n trial3 sel picked3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrial_pass3_p trial3 sel_b picked3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim_inv3_n picked3_b picked3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim_inv3_p picked3_b picked3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim_drv3_n trim_eff3 picked3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_drv3_p trim_eff3 picked3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
cwen en vss 20f
cwen_b en_b vss 20f
cwtone_d tone_d vss 15f
cwtone_db tone_db vss 15f
cwlo_d lo_d vss 15f
cwlo_db lo_db vss 15f
cwenable_b enable_b vss 3f
cwsel sel vss 5f
cwsel_b sel_b vss 5f
cwtrim_src_b trim_src_b vss 5f
cwtone_gated tone_gated vss 2f
cwtone_1 tone_1 vss 2f
cwtone_1b tone_1b vss 2f
cwtone_2 tone_2 vss 2f
cwtone_2b tone_2b vss 2f
cwlo_gated lo_gated vss 2f
cwlo_1 lo_1 vss 2f
cwlo_1b lo_1b vss 2f
cwlo_2 lo_2 vss 2f
cwlo_2b lo_2b vss 2f
cwstored0 stored0 vss 3f
cwpicked0 picked0 vss 3f
cwtrim_eff0 trim_eff0 vss 10f
cwstored1 stored1 vss 3f
cwpicked1 picked1 vss 3f
cwtrim_eff1 trim_eff1 vss 10f
cwstored2 stored2 vss 3f
cwpicked2 picked2 vss 3f
cwtrim_eff2 trim_eff2 vss 10f
cwstored3 stored3 vss 3f
cwpicked3 picked3 vss 3f
cwtrim_eff3 trim_eff3 vss 10f
.ends cal_interface
