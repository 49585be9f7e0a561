* fd_amp: two-stage Miller fully differential amplifier with resistive CM sense
.subckt fd_amp inp inn outp outn vcm ib vdd vss

* BIAS
* Every mirror on ib shares L = 1 so the tail tracks the reference across the
* tail drain swing (0.4 V at ss 1.62 V, 1 V at ff). Each is drawn in 10 um
* fingers (nf): with 8 um tail fingers against 5 um reference fingers the ratio
* moved enough that the drawn section latched at ss_hot.
xreference ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 20 uA at 2 uA/um
xtail_a tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=50 ad=145 as=145 pd=1000.58 ps=1000.58 ; 2 mA tail with xtail_b
xtail_b tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=50 ad=145 as=145 pd=1000.58 ps=1000.58
xload_p outp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=64 ad=185.6 as=185.6 pd=1280.58 ps=1280.58 ; 1.28 mA per side
xload_n outn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=64 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
xcmfb_tail cmfb_tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 40 uA
xnbias_source nbias ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Replica of one fixed load at 1/44 of its current, same 0.19 V degeneration
xnbias_replica nbias nbias nbias_source vss sky130_fd_pr__nfet_01v8_lvt w=8.2 l=3 ad=2.378 as=2.378 pd=16.98 ps=16.98
xnbias_degeneration nbias_source vss vss sky130_fd_pr__res_high_po w=1 l=28.65 ; 9.7 kohm

* The fixed loads take nbias through 50 kohm. After the start-up guard lets go
* they return slowly enough for the CMFB to follow without overshooting back
* into the latched state.
xnbias_filter nbias nbias_slow vss sky130_fd_pr__res_high_po w=0.35 l=53.8

* INPUT PAIR
* The lvt pmos is the only pmos that fits a 0.5 V input common mode at 1.62 V.
* At ff_hot its source sits only 0.45 V above the gates, so its drain-source
* voltage is short there. L = 1 keeps its output conductance, and with it the
* open-loop gain into 750 ohm, above 50 dB at that corner.
xinput_p first_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=1 nf=100 ad=290 as=290 pd=2000.58 ps=2000.58
xinput_n first_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=1 nf=100 ad=290 as=290 pd=2000.58 ps=2000.58

* FIRST-STAGE LOADS
* The fixed loads carry 85 % of the pair current. Nearer 95 % they can outrun
* the tail at ss_cold, and the section then latches with its outputs high.
* The 220 ohm source resistors suppress the loads' noise.
xfixed_p first_p nbias_slow source_p vss sky130_fd_pr__nfet_01v8_lvt w=360 l=3 nf=36 ad=104.4 as=104.4 pd=720.58 ps=720.58
xfixed_n first_n nbias_slow source_n vss sky130_fd_pr__nfet_01v8_lvt w=360 l=3 nf=36 ad=104.4 as=104.4 pd=720.58 ps=720.58
xdegeneration_p source_p vss vss sky130_fd_pr__res_high_po w=8 l=4.125
xdegeneration_n source_n vss vss sky130_fd_pr__res_high_po w=8 l=4.125

* CMFB-controlled trim loads, about 110 to 150 uA over the corners. Their gate
* sits within a few tens of mV of xcmfb_diode's, so the CMFB amplifier adds
* little systematic offset to the output common mode.
xtrim_p first_p cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; short gate keeps the CM pole high
xtrim_n first_n cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* OUTPUT STAGE
* Wide drivers keep their gate near 0.52 V at ff_hot, which leaves the input
* pair its drain-source voltage.
xdriver_p outp first_p vss vss sky130_fd_pr__nfet_01v8_lvt w=700 l=0.5 nf=70 ad=203 as=203 pd=1400.58 ps=1400.58 ; about 20 mS at 1.28 mA
xdriver_n outn first_n vss vss sky130_fd_pr__nfet_01v8_lvt w=700 l=0.5 nf=70 ad=203 as=203 pd=1400.58 ps=1400.58

* MILLER COMPENSATION
* The output pole sits near 0.6 GHz with the section load. The 220 ohm
* nulling resistor, against 1/gm2 of 45 to 55 ohm, puts the left-half-plane
* zero on it, twice the 0.2 to 0.3 GHz crossover. A zero well below the
* crossover would lift the loop gain into the nulling pole instead.
xmiller_p outp miller_p sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28 ; 1.6 pF
xmiller_n outn miller_n sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28
xnulling_p miller_p first_p vss sky130_fd_pr__res_high_po w=5 l=2.106 ; 220 ohm
xnulling_n miller_n first_n vss sky130_fd_pr__res_high_po w=5 l=2.106

* START-UP GUARD
* The section has a second DC state: outputs at vdd lift the inputs through
* R2 and R3, the tail runs out of headroom, and the fixed loads hold the first
* stage low with the drivers off (doc/notes/fd-amp-lite-latch.md). The
* detector's source is the sense node and its gate vcm. It is off while the
* output common mode sits at vcm and conducts from a sense voltage of 0.9 to
* 1.2 V over the corners. Then kill turns the fixed loads off, the pair lifts
* the first stage and the drivers bring the outputs down.
xdetect kill vcm sense vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkill_rest kill vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds kill low, 4 to 11 uA
xkill nbias_slow kill vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; outruns the filter's 9 to 19 uA

* COMMON-MODE SENSE
* The sense node carries the CMFB pair's gate and, in the drawn section, 0.16 pF
* of wiring. Against 0.2 pF bypass capacitors this made a pole near 11 MHz and
* cost the CM loop about 17 degrees at its crossover. At 2 pF each the doublet
* sits near 2 MHz, where the low-RC crossing still leaves 48 degrees.
xsense_p outp sense vss sky130_fd_pr__res_high_po w=0.5 l=61.24 ; 40 kohm
xsense_n outn sense vss sky130_fd_pr__res_high_po w=0.5 l=61.24
xsense_bypass_p outp sense sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62 ; 2 pF
xsense_bypass_n outn sense sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

* CMFB AMPLIFIER
* Its offset is the output common mode's error in mismatch. With a 15/0.75 pair
* and a 2/0.5 mirror it was 8.5 mV sigma, so the pair has 30 um2. The mirror is
* 6/1: at 6/2 the pole of its diode node cost the drawn section's CM loop
* 6 deg at ss_cold (42.4 deg against 48.0 deg, doc/notes/pm-cmfb-drawn.md).
xcmfb_sense cmfb sense cmfb_tail cmfb_tail sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcmfb_ref cmfb_ref vcm cmfb_tail cmfb_tail sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcmfb_mirror cmfb cmfb_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcmfb_diode cmfb_ref cmfb_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* The CM loop is dominated at this node, and its zero (3.1 kohm, 33 pF) sits
* near 1.6 MHz. With 11 pF it sat near 4.7 MHz and moved to 6 MHz with low poly
* and MIM, where the margin fell to 31 degrees (doc/notes/crossing-margins.md).
* The 3.1 kohm holds the crossover at 29 to 43 MHz, below the poles of the
* mirror and the trim gates, which are kept small for the same reason.
xcmfb_zero_res cmfb cmfb_zero vss sky130_fd_pr__res_high_po w=1 l=9.6
xcmfb_zero_cap cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=128.5 l=128.5 ; 33 pF
.ends fd_amp
