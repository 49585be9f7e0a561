* tatrim_model: behavioural view of tatrim on its Verilog-A sections and tuning loop
.subckt tatrim_model inp inn outp outn vdd vss iref vcm ch0 ch1 ch2 ch3 ch4 trim0 trim1 trim2 trim3 vtune
* The cards section_q193, section_q071, section_q052 (rauch_section) and loop
* (tuning_loop) carry one corner's parameters and are written by the model fit.

* SIGNAL PATH
ns1 inp inn a1p a1n vtune vcm vdd vss ch0 ch1 ch2 ch3 ch4 section_q193
ns2 a1p a1n a2p a2n vtune vcm vdd vss ch0 ch1 ch2 ch3 ch4 section_q071
ns3 a2p a2n outp outn vtune vcm vdd vss ch0 ch1 ch2 ch3 ch4 section_q052

* TUNING
nloop vtune trim0 trim1 trim2 trim3 vcm vdd vss loop

* BIAS
* The bench's reference current flows into the bias diode, about 0.7 V at 10 uA.
rbias iref vss 70k
.ends tatrim_model
