# Switched pmos source starved at ss_cold

With the pmos source and the nmos sink each steered by nmos switches, the switch between the pmos source and a pin at about 0.55 V had only about 1 V of gate drive at 1.62 V. At ss_cold a w=12 switch saturated at 0.56 mA, the source's drain rose to 1.43 V and left the pmos in triode, and the tone supply fell from 0.74 mA at tt to 0.60 mA. The output tone at ss_hot read 50.2 mV, on the 50 mV limit. A pmos switch on that side has the same 1 V of drive and a third of the gain.

Fix: the pmos sources are no longer switched. Each pin has a fixed pmos source of 0.72 mA behind its pin switch, and one nmos sink of 1.44 mA is steered to either pin, so one pin gets +0.72 mA and the other -0.72 mA. The steering switches sit at the sink's low drain, where they have about 1.3 V of gate drive. The cost is 1.44 mA from vdd while calibrating instead of 0.72 mA.

The sink's drain then sits about 0.4 V below its diode's, and with 72 fingers it gave 7 to 8 % less than the two sources at tt, ss_cold and ff_hot, which would have pulled the input common mode down by about 2.4 mV. It has 78 fingers, and the two pins now differ by 15 uA or less in a static check at tt and ss_cold.
