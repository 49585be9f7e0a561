* selftrim: simulation view of the self-trim controller, its RTL run by Icarus through d_cosim
.subckt selftrim clk rst_n cal_en ch0 ch1 ch2 ch3 ch4 cmp busy tone lo int_rst cmp_clk trial0 trial1 trial2
+ trial3 code0 code1 code2 code3 done err vdd vss params: vsupply=1.8
* The bench that instantiates this cell defines the model selftrim_rtl, a
* d_cosim card naming the selftrim_cosim image that it compiled in its own
* run folder. d_cosim drives every output at 0 in an operating point and at
* the first time point, whatever the inputs say.

* INPUT BRIDGES
ain [clk rst_n cal_en ch0 ch1 ch2 ch3 ch4 cmp] [dclk drst_n dcal_en dch0 dch1 dch2 dch3 dch4 dcmp] logic_in
.model logic_in adc_bridge in_low={vsupply / 2} in_high={vsupply / 2} rise_delay=50p fall_delay=50p

* CONTROLLER
* The first node of each list is bit 0 of selftrim_cosim's vector.
actl [dclk drst_n dcal_en dch0 dch1 dch2 dch3 dch4 dcmp]
+ [dbusy dtone dlo dint_rst dcmp_clk dtrial0 dtrial1 dtrial2 dtrial3 dcode0 dcode1 dcode2 dcode3 ddone derr]
+ selftrim_rtl

* OUTPUT BRIDGES
* tone and lo share one bridge and one delay so that their edges stay aligned
atone [dtone dlo] [tone lo] tone_out
.model tone_out dac_bridge out_low=0 out_high={vsupply} out_undef={vsupply / 2} t_rise=2n t_fall=2n
aout [dbusy dint_rst dcmp_clk dtrial0 dtrial1 dtrial2 dtrial3 dcode0 dcode1 dcode2 dcode3 ddone derr]
+ [busy int_rst cmp_clk trial0 trial1 trial2 trial3 code0 code1 code2 code3 done err] logic_out
.model logic_out dac_bridge out_low=0 out_high={vsupply} out_undef={vsupply / 2} t_rise=2n t_fall=2n

* WIRE LOADS
* input pins of the synthesised cells and the routes that reach them
ccl clk vss 20f
crst rst_n vss 10f
cen cal_en vss 10f
cch0 ch0 vss 10f
cch1 ch1 vss 10f
cch2 ch2 vss 10f
cch3 ch3 vss 10f
cch4 ch4 vss 10f
ccmp cmp vss 10f
.ends selftrim
