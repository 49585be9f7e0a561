* tatrim: sixth-order Butterworth MOSFET-C channel filter
.subckt tatrim inp inn outp outn vdd vss iref vcm ch0 ch1 ch2 ch3 ch4 trim0 trim1 trim2 trim3 vtune
* Sections in falling Q, so the two later ones filter the noise that the
* high-Q section raises near the cutoff.

* SIGNAL PATH
xs1 inp inn a1p a1n vtune body ch0 ch1 ch2 ch3 ch4 vcm ib1 vdd vss biquad_q193
xs2 a1p a1n a2p a2n vtune body ch0 ch1 ch2 ch3 ch4 vcm ib2 vdd vss biquad_q071
xs3 a2p a2n outp outn vtune body ch0 ch1 ch2 ch3 ch4 vcm ib3 vdd vss biquad_q052

* TUNING
xloop vtune body trim0 trim1 trim2 trim3 vcm ibloop vdd vss tuning_loop

* BIAS
xbias iref ib1 ib2 ib3 ibloop vdd vss bias
.ends tatrim
