* fd_amp: two-stage Miller fully differential amplifier with resistive CM sense
.subckt fd_amp inp inn outp outn vcm ib vdd vss

* BIAS
* Every mirror on ib shares L = 1 so the tail tracks the reference across the
* tail drain swing (0.4 V at ss 1.62 V, 1 V at ff).
xreference ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 20 uA at 2 uA/um
xtail_a tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=576 l=1 ad=167.04 as=167.04 pd=1152.58 ps=1152.58 ; 2.3 mA tail with xtail_b
xtail_b tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=576 l=1 ad=167.04 as=167.04 pd=1152.58 ps=1152.58
xload_p outp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=1 ad=139.2 as=139.2 pd=960.58 ps=960.58 ; 0.96 mA per side
xload_n outn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=1 ad=139.2 as=139.2 pd=960.58 ps=960.58
xcmfb_tail cmfb_tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 60 uA
xnbias_source nbias ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Replica of one fixed load at 1/57 of its current, same 0.26 V degeneration
xnbias_replica nbias nbias nbias_source vss sky130_fd_pr__nfet_01v8_lvt w=4.18 l=2 ad=1.212 as=1.212 pd=8.94 ps=8.94
xnbias_degeneration nbias_source vss vss sky130_fd_pr__res_high_po w=1 l=37.76

* INPUT PAIR
* The lvt pmos is the only pmos that fits a 0.5 V input common mode at 1.62 V.
* Its Avt is about 11 mV um, so 280 um2 per side keeps the pair near 0.9 mV sigma.
xinput_p first_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=560 l=0.5 ad=162.4 as=162.4 pd=1120.58 ps=1120.58
xinput_n first_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=560 l=0.5 ad=162.4 as=162.4 pd=1120.58 ps=1120.58

* FIRST-STAGE LOADS
* The fixed loads carry about 95 % of the pair current. The 240 ohm source
* resistors suppress their flicker noise.
xfixed_p first_p nbias source_p vss sky130_fd_pr__nfet_01v8_lvt w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58
xfixed_n first_n nbias source_n vss sky130_fd_pr__nfet_01v8_lvt w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58
xdegeneration_p source_p vss vss sky130_fd_pr__res_high_po w=8 l=4.65
xdegeneration_n source_n vss vss sky130_fd_pr__res_high_po w=8 l=4.65

* CMFB-controlled trim loads, about 40 to 90 uA over the corners
xtrim_p first_p cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; small gate keeps the CM pole high
xtrim_n first_n cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OUTPUT STAGE
xdriver_p outp first_p vss vss sky130_fd_pr__nfet_01v8_lvt w=250 l=0.5 ad=72.5 as=72.5 pd=500.58 ps=500.58 ; about 15 mS at 1 mA
xdriver_n outn first_n vss vss sky130_fd_pr__nfet_01v8_lvt w=250 l=0.5 ad=72.5 as=72.5 pd=500.58 ps=500.58

* MILLER COMPENSATION
xmiller_p outp miller_p sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.25 pF
xmiller_n outn miller_n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xnulling_p miller_p first_p vss sky130_fd_pr__res_high_po w=5 l=3.38 ; 300 ohm
xnulling_n miller_n first_n vss sky130_fd_pr__res_high_po w=5 l=3.38

* COMMON-MODE SENSE
xsense_p outp sense vss sky130_fd_pr__res_high_po w=0.5 l=61.24 ; 40 kohm
xsense_n outn sense vss sky130_fd_pr__res_high_po w=0.5 l=61.24
xsense_bypass_p outp sense sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF
xsense_bypass_n outn sense sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* CMFB AMPLIFIER
* Mirror-loaded pair for close to 30 dB of DC gain, so the output common mode
* stays within a few mV although the trim current doubles between corners.
xcmfb_sense cmfb sense cmfb_tail cmfb_tail sky130_fd_pr__pfet_01v8_lvt w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcmfb_ref cmfb_ref vcm cmfb_tail cmfb_tail sky130_fd_pr__pfet_01v8_lvt w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcmfb_mirror cmfb cmfb_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmfb_diode cmfb_ref cmfb_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The CM loop is dominated at this node. The 5 kohm zero resistor restores
* phase near 5 MHz, the trim gates are kept small to hold the next pole up.
xcmfb_zero_res cmfb cmfb_zero vss sky130_fd_pr__res_high_po w=1 l=14.4
xcmfb_zero_cap cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends fd_amp
