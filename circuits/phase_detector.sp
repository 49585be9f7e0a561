* phase_detector: demodulating integrator and clocked comparator for the self-trim
.subckt phase_detector outp outn lo_d lo_db int_rst cmp_clk en en_b cmp iref vdd vss
* The commutator feeds virtual grounds. Into bare capacitors its own nodes
* would jump between the two sides at every LO edge and leak the integral by
* about 4 Cnode / C per tone period, which in the ideal schedule moves the
* decision by about a degree with 8 fF against 4 pF (doc/notes/detector-commutator.md).

* BIAS
* The copy of iref passes an enable switch, and the local diodes are
* clamped to their rails, so with en low nothing flows.
xref_copy ref_copy iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA
xref_enable pbias en ref_copy vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; unit, 10 uA
xpbias_off pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbias_source nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as the sinks it feeds
xnbias_off nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncas_source ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xncas ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.97 V, sinks keep about 0.21 V
xncas_off ncas en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcas_source pcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpcas_res pcas vss vss sky130_fd_pr__res_high_po w=0.5 l=9.25 ; 6 kohm, about 70 mV

* REFERENCE, 0.45 V
* Virtual grounds and the comparator's common mode sit near the filter's 0.5 V
xvref_source vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvref_res vref vss vss sky130_fd_pr__res_high_po w=0.5 l=61.5 ; 40 kohm, low enough for the commutator's nmos at ss_cold
xvref_bypass vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF

* GM
* Split tails with the degeneration between the sources, so that no bias
* current crosses it. Each pair device sits in its own well on its source.
xtail_p1 gsp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 20 uA a side
xtail_p2 gsp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_n1 gsn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_n2 gsn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgm_p gdp outp gsp gsp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 15 fF on each pin
xgm_n gdn outn gsn gsn sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdegeneration gsp gsn vss sky130_fd_pr__res_high_po w=0.5 l=13.85 ; 9 kohm

* GM CASCODES
* The two amplifiers' offsets differ, and dp and dn alternate between sp and sn,
* so any output conductance here draws a current that is never chopped.
* Without the cascodes this was 0.22 deg per mV of offset difference.
* The gate sits just above vss, because at vss the cascode is in triode with
* dp near 0.47 V and much higher it pushes the Gm pair into triode.
xgm_cas_p dp pcas gdp gdp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm_cas_n dn pcas gdn gdn sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GM SINKS
* Half of each sink is fixed, the other half follows the integrators' common
* mode. Both sit ahead of the commutator, so their mismatch is chopped. No
* switch sits in series, because every fF on dp and dn costs phase.
xsink_fixed_p kp nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA
xsink_fixed_n kn nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_cm_p1 kp cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA with its twin
xsink_cm_p2 kp cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_cm_n1 kn cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_cm_n2 kn cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_cas_p dp ncas kp vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; saturated with 0.25 V across
xsink_cas_n dn ncas kn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* COMMUTATOR
* lo_d high steers dp to sp and dn to sn
xcom_pn1 dp lo_d sp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcom_pp1 dp lo_db sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcom_nn1 dn lo_d sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcom_np1 dn lo_db sn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcom_pn2 dp lo_db sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcom_pp2 dp lo_d sn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcom_nn2 dn lo_db sp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcom_np2 dn lo_d sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INTEGRATOR AMPLIFIERS
* One five-transistor amplifier a side, both referred to vref. The summing
* node moves by the commutated current over the amplifier's gm, and the
* commutator's own nodes carry that step across at every LO edge. At 10 uA
* a side this cost 0.7 deg at tt, so each amplifier runs at 40 uA. The
* devices are large because the two amplifiers' offset difference reaches
* dp and dn, where it costs about 0.06 deg per mV.
xota_tail_p1 ota_tp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xota_tail_p2 ota_tp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xota_tail_p3 ota_tp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xota_tail_p4 ota_tp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xota_ref_p ota_dp vref ota_tp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xota_sum_p ip sp ota_tp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xota_diode_p ota_dp ota_dp vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xota_mirror_p ip ota_dp vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xota_tail_n1 ota_tn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xota_tail_n2 ota_tn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xota_tail_n3 ota_tn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xota_tail_n4 ota_tn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xota_ref_n ota_dn vref ota_tn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xota_sum_n in sn ota_tn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xota_diode_n ota_dn ota_dn vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xota_mirror_n in ota_dn vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* INTEGRATING CAPACITORS
xcint_p sp ip sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; 1 pF
xcint_n sn in sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* RESET
xrst_inv_p int_rst_b int_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrst_inv_n int_rst_b int_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst_pn sp int_rst ip vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_pp sp int_rst_b ip vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_nn sn int_rst in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_np sn int_rst_b in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON-MODE FEEDBACK
* Senses the integrator outputs on gates and moves half of each Gm sink
xcm_tail cm_t pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 10 uA
xcm_sense_p cmfb ip cm_t vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_sense_n cmfb in cm_t vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_ref_1 cm_r vref cm_t vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_ref_2 cm_r vref cm_t vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_diode cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA
xcm_load cm_r cm_r vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPARATOR CLOCK
* The tail only fires while en is high
xclk_nand_p1 strobe_b cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk_nand_p2 strobe_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk_nand_n1 strobe_b cmp_clk clk_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk_nand_n2 clk_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* STRONGARM LATCH
* pmos inputs, because the integrator outputs sit near 0.5 V. The second pair
* on the summing nodes subtracts their offsets and the amplifiers' input
* steps, so the latch reads the charge on the capacitors alone. The side whose
* inputs are lower pulls its output high.
xsa_tail sa_t strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa_in_p sa_xp in sa_t vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; large for offset
xsa_in_n sa_xn ip sa_t vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsa_sum_p sa_xp sp sa_t vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsa_sum_n sa_xn sn sa_t vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsa_cross_pp set reset sa_xp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; longer for the latch's offset
xsa_cross_pn reset set sa_xn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa_cross_np set reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa_cross_nn reset set vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa_clear_xp sa_xp strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa_clear_xn sa_xn strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa_clear_p set strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa_clear_n reset strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLDING LATCH
* NOR pair: set and reset both rest low between strobes
xnor_q_p1 q_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor_q_p2 q q_b q_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor_q_n1 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_q_n2 q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_qb_p1 qb_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor_qb_p2 q_b q qb_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor_qb_n1 q_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_qb_n2 q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT BUFFER
xout_p cmp q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xout_n cmp q_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* GM LEAD
* The capacitor across the degeneration gives the Gm a lead that cancels the
* lag at its drains (their capacitance over the cascodes' gm, 0.8 deg at tt).
xlead gsp gsn sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 ; 74 fF

* WIRE LOADS
cw_dp dp vss 2f
cw_dn dn vss 2f
cw_sp sp vss 3f
cw_sn sn vss 3f
cw_ip ip vss 5f
cw_in in vss 5f
cw_gsp gsp vss 3f
cw_gdp gdp vss 2f
cw_gdn gdn vss 2f
cw_kp kp vss 2f
cw_kn kn vss 2f
cw_pcas pcas vss 5f
cw_ncas ncas vss 5f
cw_gsn gsn vss 3f
cw_vref vref vss 5f
cw_pbias pbias vss 10f
cw_nbias nbias vss 5f
cw_cmfb cmfb vss 5f
cw_set set vss 2f
cw_reset reset vss 2f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_cmp cmp vss 15f
.ends phase_detector
