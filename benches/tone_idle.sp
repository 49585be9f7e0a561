* tone_idle: the self-trim blocks with cal_en low, against the bare macro, code 10, trim code 7
* Macro a sees the controller's outputs at 0, as d_cosim gives them in every
* operating point, macro c at half the supply, as before the controller's reset,
* and macro b has no self-trim blocks.
.include ../circuits/tatrim.sp

* SUPPLIES
vdd vdd 0 dc {vdd}
vcm vcm 0 dc 0.5
vhalf half 0 dc {vdd/2}

* MACRO A
vsap sap 0 dc 0.5
vsan san 0 dc 0.5
rsap sap iap 50
rsan san ian 50
irefa 0 irefa dc 10u
xduta iap ian oap oan vdd 0 irefa vcm vdd vdd vdd vdd vdd trim_effa0 trim_effa1 trim_effa2 trim_effa3 vta tatrim
clap oap 0 1p
clan oan 0 1p
.nodeset v(xduta.a1p)=0.5 v(xduta.a1n)=0.5 v(xduta.a2p)=0.5 v(xduta.a2n)=0.5 v(oap)=0.5 v(oan)=0.5 v(xduta.xs1.sp)=0.5 v(xduta.xs1.sn)=0.5 v(xduta.xs2.sp)=0.5 v(xduta.xs2.sn)=0.5 v(xduta.xs3.sp)=0.5 v(xduta.xs3.sn)=0.5 v(xduta.xs1_sp)=0.5 v(xduta.xs1_sn)=0.5 v(xduta.xs2_sp)=0.5 v(xduta.xs2_sn)=0.5 v(xduta.xs3_sp)=0.5 v(xduta.xs3_sn)=0.5
vtonea vddtonea 0 dc {vdd}
vinterfacea vddinterfacea 0 dc {vdd}
xtonea iap ian tone_da tone_dba ena en_ba irefa vddtonea 0 tone_source
xinterfacea 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd 0 0 ena en_ba tone_da tone_dba lo_da lo_dba trim_effa0 trim_effa1 trim_effa2 trim_effa3 vddinterfacea 0 cal_interface
clo_da lo_da 0 30f
clo_dba lo_dba 0 30f
cena ena 0 50f
cen_ba en_ba 0 50f

* MACRO C
vscp scp 0 dc 0.5
vscn scn 0 dc 0.5
rscp scp icp 50
rscn scn icn 50
irefc 0 irefc dc 10u
xdutc icp icn ocp ocn vdd 0 irefc vcm vdd vdd vdd vdd vdd trim_effc0 trim_effc1 trim_effc2 trim_effc3 vtc tatrim
clcp ocp 0 1p
clcn ocn 0 1p
.nodeset v(xdutc.a1p)=0.5 v(xdutc.a1n)=0.5 v(xdutc.a2p)=0.5 v(xdutc.a2n)=0.5 v(ocp)=0.5 v(ocn)=0.5 v(xdutc.xs1.sp)=0.5 v(xdutc.xs1.sn)=0.5 v(xdutc.xs2.sp)=0.5 v(xdutc.xs2.sn)=0.5 v(xdutc.xs3.sp)=0.5 v(xdutc.xs3.sn)=0.5 v(xdutc.xs1_sp)=0.5 v(xdutc.xs1_sn)=0.5 v(xdutc.xs2_sp)=0.5 v(xdutc.xs2_sn)=0.5 v(xdutc.xs3_sp)=0.5 v(xdutc.xs3_sn)=0.5
vtonec vddtonec 0 dc {vdd}
vinterfacec vddinterfacec 0 dc {vdd}
xtonec icp icn tone_dc tone_dbc enc en_bc irefc vddtonec 0 tone_source
xinterfacec 0 half half half half half half half half half half half vdd vdd vdd 0 0 enc en_bc tone_dc tone_dbc lo_dc lo_dbc trim_effc0 trim_effc1 trim_effc2 trim_effc3 vddinterfacec 0 cal_interface
clo_dc lo_dc 0 30f
clo_dbc lo_dbc 0 30f
cenc enc 0 50f
cen_bc en_bc 0 50f

* MACRO B
vsbp sbp 0 dc 0.5
vsbn sbn 0 dc 0.5
rsbp sbp ibp 50
rsbn sbn ibn 50
irefb 0 irefb dc 10u
xdutb ibp ibn obp obn vdd 0 irefb vcm vdd vdd vdd vdd vdd vdd vdd vdd 0 vtb tatrim
clbp obp 0 1p
clbn obn 0 1p
.nodeset v(xdutb.a1p)=0.5 v(xdutb.a1n)=0.5 v(xdutb.a2p)=0.5 v(xdutb.a2n)=0.5 v(obp)=0.5 v(obn)=0.5 v(xdutb.xs1.sp)=0.5 v(xdutb.xs1.sn)=0.5 v(xdutb.xs2.sp)=0.5 v(xdutb.xs2.sn)=0.5 v(xdutb.xs3.sp)=0.5 v(xdutb.xs3.sn)=0.5 v(xdutb.xs1_sp)=0.5 v(xdutb.xs1_sn)=0.5 v(xdutb.xs2_sp)=0.5 v(xdutb.xs2_sn)=0.5 v(xdutb.xs3_sp)=0.5 v(xdutb.xs3_sn)=0.5

* Settled state from a transient, since an operating point that fails falls back silently
.option klu
.option reltol=1e-5 vntol=1e-9
.tran 10n 4u

.control
set num_threads=1
run
let shift_a = (v(oap) - v(oan)) - (v(obp) - v(obn))
let shift_c = (v(ocp) - v(ocn)) - (v(obp) - v(obn))
meas tran offset_a avg shift_a from=3u to=4u
meas tran offset_c avg shift_c from=3u to=4u
meas tran vos_b avg v(obp) from=3u to=4u
meas tran ion_a avg i(vtonea) from=3u to=4u
meas tran ion_c avg i(vtonec) from=3u to=4u
meas tran iif_a avg i(vinterfacea) from=3u to=4u
meas tran iif_c avg i(vinterfacec) from=3u to=4u
let offset_shift_uv = max(abs(offset_a), abs(offset_c)) * 1e6
let tone_idle_na = max(-ion_a, -ion_c) * 1e9
let interface_idle_na = -iif_a * 1e9
let interface_mid_na = -iif_c * 1e9
print offset_shift_uv tone_idle_na interface_idle_na interface_mid_na
.endc
.end
