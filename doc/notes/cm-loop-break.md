# CM loop read 180 degrees at DC when broken at the CMFB input

The first stability bench broke the common-mode loop of each amplifier at the gate of the CMFB input device (`xcmfb_sense`). The loop gain came out at -245 (180 degrees at DC) although the closed loop holds the output common mode at 0.5 V.

Cause: a second common-mode path runs through the section itself. The output common mode reaches the amplifier inputs through R2 and R3, moves the tail node of the pmos pair, and the tail current source's output conductance turns that into first-stage current of the positive sign. With the CMFB path cut, this inner loop has a gain well above one, so the broken circuit is itself unstable and the return ratio at that point says nothing about the margin.

Fix: the bench now breaks both the differential and the common-mode loop at the amplifier outputs, between the output stage (drivers, current-source loads and Miller capacitors) and everything it drives, the CM sense resistors included. Every loop path passes there, and the broken circuit has no loop left. The tuning loop is broken at the loop amplifier's output for the same reason, since the tap chain gives a second path into the amplifier's other input.
