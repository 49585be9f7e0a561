* fd_amp_lite: fd_amp with a lighter first stage for the low-Q sections
.subckt fd_amp_lite inp inn outp outn vcm ib vdd vss

* BIAS
* Every mirror on ib shares L = 1 so the tail tracks the reference across the
* tail drain swing, and is drawn in 10 um fingers as in fd_amp.
xreference ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 20 uA at 2 uA/um
xtail_a tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=58 as=58 pd=400.58 ps=400.58 ; 0.8 mA tail with xtail_b
xtail_b tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=58 as=58 pd=400.58 ps=400.58
xload_p outp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=50 ad=145 as=145 pd=1000.58 ps=1000.58 ; 1 mA per side
xload_n outn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=50 ad=145 as=145 pd=1000.58 ps=1000.58
xcmfb_tail cmfb_tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 40 uA
xnbias_source nbias ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Replica of one fixed load at 1/17.6 of its current, same 0.13 V degeneration
xnbias_replica nbias nbias nbias_source vss sky130_fd_pr__nfet_01v8_lvt w=8.2 l=3 ad=2.378 as=2.378 pd=16.98 ps=16.98
xnbias_degeneration nbias_source vss vss sky130_fd_pr__res_high_po w=1 l=19.16 ; 6.6 kohm

* The fixed loads take nbias through 360 kohm. After the start-up guard lets
* go they return slowly enough for the CMFB to follow without overshooting
* back into the latched state. With 100 kohm biquad_q052 cycled between the
* rails at ss and 1.62 V (design review R23), and drawn with 250 kohm it still
* did at ss_cold from power-up (doc/notes/q052-startup-cycle-drawn.md). Ten
* segments of 55 um keep the resistor row as low as the sense resistors.
xnbias_filter1 nbias nbias_filter1 vss sky130_fd_pr__res_high_po w=0.5 l=55
xnbias_filter2 nbias_filter1 nbias_filter2 vss sky130_fd_pr__res_high_po w=0.5 l=55
xnbias_filter3 nbias_filter2 nbias_filter3 vss sky130_fd_pr__res_high_po w=0.5 l=55
xnbias_filter4 nbias_filter3 nbias_filter4 vss sky130_fd_pr__res_high_po w=0.5 l=55
xnbias_filter5 nbias_filter4 nbias_filter5 vss sky130_fd_pr__res_high_po w=0.5 l=55
xnbias_filter6 nbias_filter5 nbias_filter6 vss sky130_fd_pr__res_high_po w=0.5 l=55
xnbias_filter7 nbias_filter6 nbias_filter7 vss sky130_fd_pr__res_high_po w=0.5 l=55
xnbias_filter8 nbias_filter7 nbias_filter8 vss sky130_fd_pr__res_high_po w=0.5 l=55
xnbias_filter9 nbias_filter8 nbias_filter9 vss sky130_fd_pr__res_high_po w=0.5 l=55
xnbias_filter10 nbias_filter9 nbias_slow vss sky130_fd_pr__res_high_po w=0.5 l=55

* INPUT PAIR
xinput_p first_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=40 ad=116 as=116 pd=800.58 ps=800.58
xinput_n first_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=40 ad=116 as=116 pd=800.58 ps=800.58

* FIRST-STAGE LOADS
* Fixed loads at 85 % of the pair current, as in fd_amp
xfixed_p first_p nbias_slow source_p vss sky130_fd_pr__nfet_01v8_lvt w=144 l=3 nf=16 ad=41.76 as=41.76 pd=288.58 ps=288.58
xfixed_n first_n nbias_slow source_n vss sky130_fd_pr__nfet_01v8_lvt w=144 l=3 nf=16 ad=41.76 as=41.76 pd=288.58 ps=288.58
xdegeneration_p source_p vss vss sky130_fd_pr__res_high_po w=8 l=7.94 ; 375 ohm
xdegeneration_n source_n vss vss sky130_fd_pr__res_high_po w=8 l=7.94

xtrim_p first_p cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; CMFB-controlled, 45 to 75 uA
xtrim_n first_n cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT STAGE
* The output stage takes most of the current. In biquad_q052 the 6.6 pF C2 and
* the 1 pF pin hold the output pole near 0.45 GHz, and 1 mA with a short
* gate is what keeps it clear of the 0.3 GHz crossover at the ff corners.
xdriver_p outp first_p vss vss sky130_fd_pr__nfet_01v8_lvt w=470 l=0.35 nf=50 ad=136.3 as=136.3 pd=940.58 ps=940.58
xdriver_n outn first_n vss vss sky130_fd_pr__nfet_01v8_lvt w=470 l=0.35 nf=50 ad=136.3 as=136.3 pd=940.58 ps=940.58

* MILLER COMPENSATION
* At 1.3 pF the drawn biquad_q052 kept 51.9 deg at ff_hot. 1.37 pF gives 53.6
* deg there and keeps the unity-gain frequency at ss_hot above 250 MHz
* (doc/notes/pm-lite-drawn.md).
xmiller_p outp miller_p sky130_fd_pr__cap_mim_m3_1 w=26.02 l=26.02 ; 1.37 pF
xmiller_n outn miller_n sky130_fd_pr__cap_mim_m3_1 w=26.02 l=26.02
xnulling_p miller_p first_p vss sky130_fd_pr__res_high_po w=5 l=3.336 ; 300 ohm
xnulling_n miller_n first_n vss sky130_fd_pr__res_high_po w=5 l=3.336

* START-UP GUARD
* As in fd_amp: with the sense node 0.9 to 1.2 V above vss (outputs latched
* high) the detector turns the fixed loads off (doc/notes/fd-amp-lite-latch.md).
xdetect kill vcm sense vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkill_rest kill vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds kill low, 4 to 11 uA
xkill nbias_slow kill vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; outruns the filter's 9 to 19 uA

* COMMON-MODE SENSE
* The drawn sense node carries 0.14 pF of wiring. Against 0.2 pF bypass
* capacitors the doublet sat on the 18 MHz CM crossover and pm_cmfb fell to
* 42 deg at ss_cold. At 0.35 pF it sits lower, while each output sees little
* more load for the differential loop. The bottom plates hang on the outputs,
* so that the plates' own wiring stays off the sense node.
xsense_p outp sense vss sky130_fd_pr__res_high_po w=0.5 l=61.24 ; 40 kohm
xsense_n outn sense vss sky130_fd_pr__res_high_po w=0.5 l=61.24
xsense_bypass_p sense outp sky130_fd_pr__cap_mim_m3_1 w=13.05 l=13.05 ; 0.35 pF
xsense_bypass_n sense outn sky130_fd_pr__cap_mim_m3_1 w=13.05 l=13.05

* CMFB AMPLIFIER
* The pair as in fd_amp. The mirror is 4/1.5, whose diode sits at the trim
* loads' gate voltage, so the output common mode keeps under 0.3 mV of
* systematic offset (up to 1.1 mV at 6/2 and 3.1 mV at 6/1), and whose node
* pole stays above the drawn sections' CM crossover.
xcmfb_sense cmfb sense cmfb_tail cmfb_tail sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcmfb_ref cmfb_ref vcm cmfb_tail cmfb_tail sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcmfb_mirror cmfb cmfb_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmfb_diode cmfb_ref cmfb_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The zero network sets the CM loop's gain above its zero. Drawn, with 4.7
* kohm, the loop kept 51 deg at ss_cold but 29 deg at ss with low resistors
* and capacitors, 0 C and 1.62 V, where the pair's tail sits near the edge of
* saturation; 7.0 kohm gives 45 deg there and 54.7 deg or more at the five
* corners (doc/notes/pm-cmfb-lite-crossing.md).
xcmfb_zero_res cmfb cmfb_zero vss sky130_fd_pr__res_high_po w=1 l=21.6 ; 7.0 kohm
xcmfb_zero_cap cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=84.85 l=84.85 ; 14.4 pF, zero near 1.6 MHz: at 7.2 pF the low-RC crossing left 45 degrees
.ends fd_amp_lite
