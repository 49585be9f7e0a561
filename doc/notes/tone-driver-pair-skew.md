# True and complement tone drivers parted at ss_cold

The tone and LO drivers make each complement through a transmission gate in place of the first inverter, so both sides pass three stages. With the pmos at twice the nmos, tone_d and tone_db crossed half the supply 23 ps apart at ss_cold (9 ps at tt). The split had no fixed sign: the side that rose was late on either edge, so it came from weak pull-ups at 1.62 V and 0 C rather than from the transmission gate.

Fix: the pmos of every driver stage after the NAND is 2.5 to 3 times its nmos, and the cross-coupled pair on the outputs is half the final inverter. The pair skew fell to 7.5 ps at ss_cold and 13.7 ps at tt. An early bench read the crossings at 0.9 V at every corner, which is not half the supply at ss or ff and made the split look larger; the bench now reads every crossing at half the corner's supply.
