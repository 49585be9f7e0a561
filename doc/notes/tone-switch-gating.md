# Tone switches behind an enable gate lagged the LO

The first tone_source steered its current with four nmos switches whose gates came from NOR gates with en_b, because tone_db idles high and would otherwise close two switches while the sources are off. The NOR stage sat in the tone's path and in no path of the LO, so the switches moved 50 to 55 ps after lo_d at tt and 67 to 84 ps after it at ss_cold (`signoff sim signoff/tone_source.toml cal_interface`). At 10 MHz that is 0.2 to 0.3 degree of decision phase, most of the detector's 0.5 degree budget.

Fix: the steering switches take tone_d and tone_db directly, as the commutator takes lo_d and lo_db, and one nmos switch on each pin, gated by en, opens the block from the pins when en is low. With en low the steering switch that tone_db holds closed joins internal nodes only, and each pin sees the drain of its pin switch alone.
