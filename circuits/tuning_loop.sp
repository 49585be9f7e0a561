* tuning_loop: constant-resistance tuning loop for the MOSFET-C filter resistors
.subckt tuning_loop vtune trim0 trim1 trim2 trim3 vcm ib replica_mid vdd vss

* BIAS
xpref ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=16 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ diode on ib, 10 uA
xpcopy nbias ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=16 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 10 uA
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ nmos unit, 10 uA
xnpbias pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 40 uA, so the large pbias gate settles quickly at power-up
xnmirror mirror_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 20 uA
* The replica mirror has its own diode, so its 30 pF of gate settles within a microsecond.
xpmirror mirror_gate mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ 1 uA per w=4 unit
xpbias1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ pmos unit, 5 uA at low vdsat
xpbias2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpbias3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpbias4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpbias5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpbias6 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpbias7 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpbias8 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpcas1 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpcas2 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xncast vcas vcas cascode_foot vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ copy of xacas
xncasb cascode_foot cascode_foot vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ copy of xadrive, so amp_cascode sits at the level of amp_diode

* REPLICA AND CHAIN CURRENTS
* Units of 1 uA, long for current matching. The tap takes two and the replica thirty, so
* the ratio holds in mismatch. A single wide device falls in another model bin.
xptap1 tap15 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 uA in all
xptap2 tap15 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep1 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 30 uA in all, 45 mV across 1.5 kohm
xprep2 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep3 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep4 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep5 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep6 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep7 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep8 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep9 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep10 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep11 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep12 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep13 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep14 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep15 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep16 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep17 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep18 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep19 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep20 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep21 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep22 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep23 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep24 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep25 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep26 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep27 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep28 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep29 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep30 replica_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TEMPERATURE SHARE
* The tap takes V_x / R_x beside its copy of the bench current. V_x is the pnp's emitter voltage,
* which falls with temperature, so the tap-to-replica ratio falls and cancels the chain's +514 ppm/K.
* The share goes as 1/R_x, which also narrows the sheet spread that the trim must cover.
xshfeed share_gate mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA, a mirror unit, so the share has no start-up state of its own
xshref share_gate share_gate share_emitter vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ level shift that the followers take off again
xshpnp vss vss share_emitter sky130_fd_pr__pnp_05v5_W3p40L3p40  $ 1 uA, about 0.68 V and -1.9 mV/K at 27 C
xshfol1 share_mirror share_gate share_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ seven units near the reference's 1 uA each, so share_top sits at the emitter voltage
xshfol2 share_mirror share_gate share_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshfol3 share_mirror share_gate share_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshfol4 share_mirror share_gate share_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshfol5 share_mirror share_gate share_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshfol6 share_mirror share_gate share_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshfol7 share_mirror share_gate share_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshres1 share_top share_r1 vss sky130_fd_pr__res_high_po w=2.85 l=228  $ R_x, 2.85 um wide against the poly width shift
xshres2 share_r1 share_r2 vss sky130_fd_pr__res_high_po w=2.85 l=228
xshres3 share_r2 share_r3 vss sky130_fd_pr__res_high_po w=2.85 l=228
xshres4 share_r3 vss vss sky130_fd_pr__res_high_po w=2.85 l=228
* The followers' current comes down 16:1 to the tap. lvt at L = 4 keeps the mirror diode low
* enough that the followers stay saturated at ss, 1.62 V, 0 C.
xshmir1 share_mirror share_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshmir2 share_mirror share_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshmir3 share_mirror share_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshmir4 share_mirror share_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshmir5 share_mirror share_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshmir6 share_mirror share_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshmir7 share_mirror share_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshmir8 share_mirror share_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshmir9 share_mirror share_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshmir10 share_mirror share_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshmir11 share_mirror share_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshmir12 share_mirror share_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshmir13 share_mirror share_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshmir14 share_mirror share_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshmir15 share_mirror share_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshmir16 share_mirror share_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshtap tap15 share_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ about 0.4 uA, 0.17 of the tap current

* REPLICA
xreplica replica_top return replica_mid vtune vtune vtune vtune vtune vtune triode_res

* REPLICA COMMON-MODE SERVO
xstail1 servo_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 10 uA in all
xstail2 servo_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsin1 servo_diode replica_mid servo_tail servo_tail sky130_fd_pr__pfet_01v8_lvt w=160 l=8 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58  $ 0.35 mV pair sigma
xsin2 sink_gate vcm servo_tail servo_tail sky130_fd_pr__pfet_01v8_lvt w=160 l=8 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58
* lvt loads keep the pair's drains well below its tail at 85 C. With nfet_01v8 loads the pair
* left saturation at ff_hot, and the midpoint sat 6 mV below vcm.
xsload1 servo_diode servo_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsload2 sink_gate servo_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink return sink_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=1 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ 32 uA with its gate at the level of servo_diode, so the servo has no built-in offset
xccomp comp_mid return sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7  $ 10 pF Miller compensation, servo crossover near 1 MHz below the return node pole
* xsink's gm of about 0.26 mS put the Miller zero at 4 MHz in the right half plane, 15 degrees at the
* servo's crossover. 5 kohm, above 1/gm at every corner, moves it into the left half plane.
xrzero sink_gate comp_mid vss sky130_fd_pr__res_high_po w=1 l=14.5

* LOOP AMPLIFIER
* Every current ratio in the amplifier is built from whole units to keep its offset low.
* The loads are lvt for the same headroom reason as the servo's.
xatail1 amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 40 uA in all
xatail2 amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xatail3 amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xatail4 amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xatail5 amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xatail6 amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xatail7 amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xatail8 amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xain1 amp_diode sel amp_tail amp_tail sky130_fd_pr__pfet_01v8_lvt w=640 l=8 nf=64 ad=185.6 as=185.6 pd=1280.58 ps=1280.58  $ 0.18 mV pair sigma against a 45 mV drop
xain2 amp_out replica_top amp_tail amp_tail sky130_fd_pr__pfet_01v8_lvt w=640 l=8 nf=64 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
xaload1a amp_diode amp_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xaload1b amp_diode amp_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xaload2a amp_out amp_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xaload2b amp_out amp_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* The servo moves the return node by half of every change in the replica drop. Without xcboot,
* sel lags that move behind the chain resistance and the pair gate, and the tuning loop loses its margin.
xcboot sel return sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7  $ 6 pF, above the sel capacitance; 8 pF cost margin at ss_cold, trim 15
xrgain amp_diode amp_out vss sky130_fd_pr__res_high_po w=1 l=100  $ first stage gain well above one, so the output stage adds little offset
xadrive1 amp_cascode amp_out vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 20 uA in all, two copies of a load
xadrive2 amp_cascode amp_out vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xacas vtune vcas amp_cascode vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 20 uA lets vtune recover within 2 us from the kick that the sections give it as they start.
xapull1 vtune pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 20 uA in all
xapull2 vtune pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xapull3 vtune pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xapull4 vtune pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* RESERVOIR
xcres1 vtune vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7  $ 16 pF in all: holds the five-pin dip below 0.1 V, and keeps the loop crossover below the servo's (12 pF left 39 degrees at ss, 1.98 V, 0 C)
xcres2 vtune vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xcres3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xcres4 vtune vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* TRIM INVERTERS
xinvn0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAP CHAIN
* One run of identical segments, 10.5 um wide, so that every tap is a whole number of
* them, heads included: R(k) = R0 (0.75 + 0.03 k) with the base 25 segments and each
* 3 % step one. The 40 heads below tap 15, which have no temperature coefficient in the
* kit, stay near 5 % of it. The share adds about a fifth to the tap current, so the chain
* is shorter by as much and the replica keeps its 45 mV drop. 18.25 um keeps R(15) of
* the earlier two-segment base.
xrbase1 return base1 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase2 base1 base2 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase3 base2 base3 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase4 base3 base4 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase5 base4 base5 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase6 base5 base6 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase7 base6 base7 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase8 base7 base8 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase9 base8 base9 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase10 base9 base10 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase11 base10 base11 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase12 base11 base12 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase13 base12 base13 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase14 base13 base14 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase15 base14 base15 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase16 base15 base16 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase17 base16 base17 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase18 base17 base18 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase19 base18 base19 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase20 base19 base20 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase21 base20 base21 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase22 base21 base22 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase23 base22 base23 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase24 base23 base24 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrbase25 base24 tap0 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrstep1 tap0 tap1 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrstep2 tap1 tap2 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrstep3 tap2 tap3 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrstep4 tap3 tap4 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrstep5 tap4 tap5 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrstep6 tap5 tap6 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrstep7 tap6 tap7 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrstep8 tap7 tap8 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrstep9 tap8 tap9 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrstep10 tap9 tap10 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrstep11 tap10 tap11 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrstep12 tap11 tap12 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrstep13 tap12 tap13 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrstep14 tap13 tap14 vss sky130_fd_pr__res_high_po w=10.5 l=18.25
xrstep15 tap14 tap15 vss sky130_fd_pr__res_high_po w=10.5 l=18.25

* SELECTION TREE
* Each level passes the lower tap of a pair while its trim bit is low. The tree only feeds a gate.
xn1_0 tap0 trim0_b pick1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_0 tap0 trim0 pick1_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_1 tap1 trim0 pick1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_1 tap1 trim0_b pick1_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_2 tap2 trim0_b pick1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_2 tap2 trim0 pick1_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_3 tap3 trim0 pick1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_3 tap3 trim0_b pick1_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_4 tap4 trim0_b pick1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_4 tap4 trim0 pick1_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_5 tap5 trim0 pick1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_5 tap5 trim0_b pick1_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_6 tap6 trim0_b pick1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_6 tap6 trim0 pick1_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_7 tap7 trim0 pick1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_7 tap7 trim0_b pick1_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_8 tap8 trim0_b pick1_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_8 tap8 trim0 pick1_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_9 tap9 trim0 pick1_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_9 tap9 trim0_b pick1_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_10 tap10 trim0_b pick1_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_10 tap10 trim0 pick1_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_11 tap11 trim0 pick1_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_11 tap11 trim0_b pick1_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_12 tap12 trim0_b pick1_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_12 tap12 trim0 pick1_6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_13 tap13 trim0 pick1_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_13 tap13 trim0_b pick1_6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_14 tap14 trim0_b pick1_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_14 tap14 trim0 pick1_7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_15 tap15 trim0 pick1_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_15 tap15 trim0_b pick1_7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xn2_0 pick1_0 trim1_b pick2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_0 pick1_0 trim1 pick2_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_1 pick1_1 trim1 pick2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_1 pick1_1 trim1_b pick2_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_2 pick1_2 trim1_b pick2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_2 pick1_2 trim1 pick2_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_3 pick1_3 trim1 pick2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_3 pick1_3 trim1_b pick2_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_4 pick1_4 trim1_b pick2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_4 pick1_4 trim1 pick2_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_5 pick1_5 trim1 pick2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_5 pick1_5 trim1_b pick2_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_6 pick1_6 trim1_b pick2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_6 pick1_6 trim1 pick2_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_7 pick1_7 trim1 pick2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_7 pick1_7 trim1_b pick2_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xn3_0 pick2_0 trim2_b pick3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_0 pick2_0 trim2 pick3_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_1 pick2_1 trim2 pick3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_1 pick2_1 trim2_b pick3_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_2 pick2_2 trim2_b pick3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_2 pick2_2 trim2 pick3_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_3 pick2_3 trim2 pick3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_3 pick2_3 trim2_b pick3_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xn4_0 pick3_0 trim3_b sel vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4_0 pick3_0 trim3 sel vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4_1 pick3_1 trim3 sel vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4_1 pick3_1 trim3_b sel vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tuning_loop
