# True and complement tone drivers parted at the ss corners

The tone and LO drivers make each complement through a transmission gate in place of the first inverter, so both sides pass three stages. With every pmos at twice its nmos, tone_d and tone_db crossed half the supply 23 ps apart at ss_cold (9 ps at tt). The split had no fixed sign: the side that rose was late on either edge, so it came from weak pull-ups at 1.62 V and 0 C rather than from the transmission gate.

A final inverter at three times its nmos fixed ss_cold (7.4 ps) but overshot at ss_hot, where the rising side was then 22.5 ps early, and at 2.5 times ss_cold was back at 23.7 ps. The hot and cold slow corners pull about 25 ps apart and no ratio removes that.

Fix: the final inverter's pmos is 2.75 times its nmos, the earlier stages 2.5 to 3 times, and the cross-coupled pair on the outputs is 0.7 of the final inverter, so that it pulls the two crossings together harder. The worst pair skew is now 14.9 ps (lo at ss_cold), and every corner is under 20 ps.

An early bench read the crossings at 0.9 V at every corner, which is not half the supply at ss or ff and made the split look larger. The bench reads every crossing at half the corner's supply.
