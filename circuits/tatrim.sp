* tatrim: sixth-order Butterworth MOSFET-C channel filter
.subckt tatrim inp inn outp outn vdd vss iref vcm ch0 ch1 ch2 ch3 ch4 trim0 trim1 trim2 trim3 vtune
+ cal_clk cal_en rst_n trim_src cal_done cal_err cal_code0 cal_code1 cal_code2 cal_code3
* Sections in falling Q, so the two later ones filter the noise that the
* high-Q section raises near the cutoff.

* SIGNAL PATH
xs1 inp inn a1p a1n vtune ch0 ch1 ch2 ch3 ch4 s1m1p s1m1n s1m2p s1m2n s1m3p s1m3n vcm ib1 vdd vss biquad_q193
xs2 a1p a1n a2p a2n vtune ch0 ch1 ch2 ch3 ch4 s2m1p s2m1n s2m2p s2m2n s2m3p s2m3n vcm ib2 vdd vss biquad_q071
xs3 a2p a2n outp outn vtune ch0 ch1 ch2 ch3 ch4 s3m1p s3m1n s3m2p s3m2n s3m3p s3m3n vcm ib3 vdd vss biquad_q052

* POCKET JUNCTIONS
* Each resistor's p-well pockets meet the deep n-well over 83.2 um2 and 61.6 um
* of edge, the same in all three drawn sections, 38.7 fF at 1.3 V of reverse
* bias by the kit's pw2dn model. Magic extracts no such junction, so the
* estimate sits here for every section. The kit's diode itself stalls the transient at its first step.
cj1m1p s1m1p vdd 38.7f
cj1m1n s1m1n vdd 38.7f
cj1m2p s1m2p vdd 38.7f
cj1m2n s1m2n vdd 38.7f
cj1m3p s1m3p vdd 38.7f
cj1m3n s1m3n vdd 38.7f
cj2m1p s2m1p vdd 38.7f
cj2m1n s2m1n vdd 38.7f
cj2m2p s2m2p vdd 38.7f
cj2m2n s2m2n vdd 38.7f
cj2m3p s2m3p vdd 38.7f
cj2m3n s2m3n vdd 38.7f
cj3m1p s3m1p vdd 38.7f
cj3m1n s3m1n vdd 38.7f
cj3m2p s3m2p vdd 38.7f
cj3m2n s3m2n vdd 38.7f
cj3m3p s3m3p vdd 38.7f
cj3m3n s3m3n vdd 38.7f
* The tuning loop's replica is one more such resistor, in a pocket of 120 um2 and 44 um of edge.
cjloop loop_mid vdd 43f

* TUNING
* The loop's trim inverters take the tree's code from the self-trim interface.
xloop vtune trim_eff0 trim_eff1 trim_eff2 trim_eff3 vcm ibloop loop_mid vdd vss tuning_loop

* BIAS
xbias iref ib1 ib2 ib3 ibloop vdd vss bias

* SELF-TRIM
* cal_en AND busy enables the tone and the detector on transistors, and the
* tree takes the pins whenever cal_en is low and trim_src is low, so that no
* analog node depends on the controller's outputs then.
xctl cal_clk rst_n cal_en ch0 ch1 ch2 ch3 ch4 cmp busy tone lo int_rst cmp_clk
+ trial0 trial1 trial2 trial3 cal_code0 cal_code1 cal_code2 cal_code3 cal_done cal_err vdd vss selftrim
xcal cal_en busy tone lo trial0 trial1 trial2 trial3 cal_code0 cal_code1 cal_code2 cal_code3
+ trim0 trim1 trim2 trim3 trim_src en en_b tone_d tone_db lo_d lo_db trim_eff0 trim_eff1 trim_eff2 trim_eff3 vdd vss cal_interface
xtone inp inn tone_d tone_db en en_b iref vdd vss tone_source
xpd outp outn lo_d lo_db int_rst cmp_clk en en_b cmp iref vdd vss phase_detector

* SELF-TRIM ROUTES
* Estimated until the self-trim blocks are drawn: the blocks beside the loop's
* trim inverters, about 200 um from the input and output pairs.
csinp inp vss 30f
csinn inn vss 30f
csoutp outp vss 30f
csoutn outn vss 30f
csiref iref vss 30f
cstrim_eff0 trim_eff0 vss 60f
cstrim_eff1 trim_eff1 vss 60f
cstrim_eff2 trim_eff2 vss 60f
cstrim_eff3 trim_eff3 vss 60f
csen en vss 60f
csen_b en_b vss 60f
cstone_d tone_d vss 60f
cstone_db tone_db vss 60f
cslo_d lo_d vss 60f
cslo_db lo_db vss 60f
cscmp cmp vss 20f

* ROUTES
* Written by tools/route_loads.py from the assembly's extraction, to vss.
cwinp inp vss 106.3f
cwinn inn vss 107.8f
cwa1p a1p vss 80.3f
cwa1n a1n vss 83.2f
cwvtune vtune vss 592.3f
cwch0 ch0 vss 167.5f
cwch1 ch1 vss 187.1f
cwch2 ch2 vss 164.7f
cwch3 ch3 vss 158.0f
cwch4 ch4 vss 157.8f
cwvcm vcm vss 256.4f
cwib1 ib1 vss 95.6f
cwa2p a2p vss 112.7f
cwa2n a2n vss 100.7f
cwib2 ib2 vss 70.0f
cwoutp outp vss 100.1f
cwoutn outn vss 118.9f
cwib3 ib3 vss 90.3f
cwtrim0 trim0 vss 195.8f
cwtrim1 trim1 vss 205.2f
cwtrim2 trim2 vss 216.3f
cwtrim3 trim3 vss 202.3f
cwibloop ibloop vss 154.9f
cwiref iref vss 35.4f
.ends tatrim
