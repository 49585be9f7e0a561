* tone_source: push-pull current switch for the self-trim tone
.subckt tone_source inp inn tone_d tone_db en en_b iref vdd vss

* REFERENCE LEG
* Two copies of the bias diode give 20 uA, switched by en
xcopy_a copy iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_b copy iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_on pgate en copy vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_p pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of each source
xmirror_p ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA into the sink's diode
xdiode_n ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the sink

* OFF STATE
xpgate_off pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngate_off ngate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CURRENT SOURCES
* Each pin has a fixed source of 0.72 mA, and one sink of twice that is steered
* to either pin, which gives +0.72 mA into one pin and -0.72 mA out of the other.
* The filter input shunts part of the current, and 0.6 mA read 50.2 mV at the
* cutoff at tt against the 50 mV wanted.
xsource_p tap_p pgate vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=36 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ 36 fingers of the diode
xsource_n tap_n pgate vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=36 ad=41.76 as=41.76 pd=288.58 ps=288.58
* The sink's drain sits 0.4 V below its diode's, and 72 fingers gave 7 to 8 % less
* than the two sources at every corner, so it has 78.
xsink sink ngate vss vss sky130_fd_pr__nfet_01v8 w=312 l=0.5 nf=78 ad=90.48 as=90.48 pd=624.58 ps=624.58

* STEERING SWITCHES
* Only the sink is switched. A switch from the pmos sources to a pin at 0.5 V
* has about 1 V of gate drive at 1.62 V, and at ss_cold a w=12 nmos there
* saturated at 0.56 mA. The switches take tone_d and tone_db directly, as the
* detector's commutator takes lo_d and lo_db, and each gate weighs about as
* much as the commutator's.
xsink_n tap_n tone_d sink vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsink_p tap_p tone_db sink vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* PIN SWITCHES
* One per pin, open with en, so that an idle pin sees one drain junction
xpin_p inp en tap_p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpin_n inn en tap_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* WIRE LOADS
cwinp inp vss 10f
cwinn inn vss 10f
cwsink sink vss 8f
cwtap_p tap_p vss 8f
cwtap_n tap_n vss 8f
cwpgate pgate vss 5f
cwngate ngate vss 5f
cwcopy copy vss 2f
.ends tone_source
