# The controller's d_cosim view on its own

circuits/selftrim.sp runs the RTL of rtl/selftrim.sv in Icarus through ngspice's d_cosim, behind adc_bridge inputs (threshold vsupply / 2, 50 ps) and dac_bridge outputs (0 to vsupply, 100 ps edges). tone and lo leave through one bridge instance with one model, so they see the same delays. The bench that uses the view compiles `selftrim_cosim` with `iverilog -g2012 -I rtl -s selftrim_cosim` in its own run folder and writes the `.model selftrim_rtl d_cosim simulation="ivlng" sim_args=[...]` card.

We proved the view with a small deck outside the project: the view alone, cal_clk at 40 MHz from a pulse source with 0.5 ns edges, rst_n released at 100 ns, cal_en rising at 0.5 us, all five channel pins high (code 10), and a behavioural comparator (an XSPICE flip-flop clocked by cmp_clk that reads 1 when the trial code is 11 or more, as a part whose ideal code is 9.8 would).

| What | Read |
| --- | --- |
| `.op`, rst_n and cal_en at 0 | every output at 0 V |
| `.op`, rst_n and cal_en at vdd | every output at 0 V |
| Transient, t = 0 | every output at 0 V |
| busy rising | 0.576 us, three cal_clk after cal_en plus the 1 ns d_cosim delay |
| Tone period, 40 periods | 99.998 ns (10 MHz) |
| First int_rst fall | 2.576 us, 20 tone periods after the tone starts |
| First cmp_clk rise | 6.176 us, 36 periods later (entry 8 of code 10 is m = 13, N = 36) |
| lo against tone, in-phase periods | no skew at the 0.1 ns step, 163 edges |
| lo against tone, quadrature periods | 24.92 to 25.04 ns later, 44 edges |
| done and busy falling | 21.276 us |
| Code and err at the end | 10 and 0 |

The operating point confirms that d_cosim drives its outputs at 0 in an .op whatever the inputs say, and that a run starts from 0 at t = 0. Each analysis needs its own ngspice process, so the two .op runs and the transient were three runs.

Run time on one core with a 0.1 ns step limit: 0.67 s of wall time (0.36 s of CPU) for 2 us, and 9.3 s (5.6 s of CPU) for the 26 us search. The deck holds no transistors, so these times are the co-simulation's own share and the macro's transistors come on top.
