* fd_amp_lite: fd_amp scaled to about half the current for the low-Q sections
.subckt fd_amp_lite inp inn outp outn vcm ib vdd vss

* BIAS
* Every mirror on ib shares L = 1 so the tail tracks the reference across the
* tail drain swing.
xreference ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 20 uA at 2 uA/um
xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=520 l=1 ad=150.8 as=150.8 pd=1040.58 ps=1040.58 ; 1.04 mA
xload_p outp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58 ; 0.6 mA per side
xload_n outn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58
xcmfb_tail cmfb_tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 60 uA
xnbias_source nbias ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Replica of one fixed load at 1/26 of its current, same 0.26 V degeneration
xnbias_replica nbias nbias nbias_source vss sky130_fd_pr__nfet_01v8_lvt w=4.25 l=2 ad=1.232 as=1.232 pd=9.08 ps=9.08
xnbias_degeneration nbias_source vss vss sky130_fd_pr__res_high_po w=1 l=37.76

* INPUT PAIR
* 120 um2 per side keeps the lvt pair near 1.4 mV offset sigma.
xinput_p first_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
xinput_n first_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58

* FIRST-STAGE LOADS
xfixed_p first_p nbias source_p vss sky130_fd_pr__nfet_01v8_lvt w=110 l=2 ad=31.9 as=31.9 pd=220.58 ps=220.58
xfixed_n first_n nbias source_n vss sky130_fd_pr__nfet_01v8_lvt w=110 l=2 ad=31.9 as=31.9 pd=220.58 ps=220.58
xdegeneration_p source_p vss vss sky130_fd_pr__res_high_po w=8 l=11.91
xdegeneration_n source_n vss vss sky130_fd_pr__res_high_po w=8 l=11.91

xtrim_p first_p cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; CMFB-controlled, 30 to 45 uA
xtrim_n first_n cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OUTPUT STAGE
* 0.6 mA per side still sources the 0.4 mA that a 0.3 V swing draws from
* the 750 ohm section load.
xdriver_p outp first_p vss vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.5 ad=43.5 as=43.5 pd=300.58 ps=300.58
xdriver_n outn first_n vss vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.5 ad=43.5 as=43.5 pd=300.58 ps=300.58

* MILLER COMPENSATION
xmiller_p outp miller_p sky130_fd_pr__cap_mim_m3_1 w=26 l=26 ; 1.35 pF
xmiller_n outn miller_n sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xnulling_p miller_p first_p vss sky130_fd_pr__res_high_po w=5 l=6.5 ; 500 ohm
xnulling_n miller_n first_n vss sky130_fd_pr__res_high_po w=5 l=6.5

* COMMON-MODE SENSE
xsense_p outp sense vss sky130_fd_pr__res_high_po w=0.5 l=61.24 ; 40 kohm
xsense_n outn sense vss sky130_fd_pr__res_high_po w=0.5 l=61.24
xsense_bypass_p outp sense sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF
xsense_bypass_n outn sense sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* CMFB AMPLIFIER
xcmfb_sense cmfb sense cmfb_tail cmfb_tail sky130_fd_pr__pfet_01v8_lvt w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcmfb_ref cmfb_ref vcm cmfb_tail cmfb_tail sky130_fd_pr__pfet_01v8_lvt w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcmfb_mirror cmfb cmfb_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmfb_diode cmfb_ref cmfb_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmfb_zero_res cmfb cmfb_zero vss sky130_fd_pr__res_high_po w=1 l=14.4
xcmfb_zero_cap cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends fd_amp_lite
