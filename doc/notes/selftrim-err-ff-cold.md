# cal_err at ff_cold on a part within the budget

In the CI runs of commits eae765b, 9039e4c and 49455b3 the self-trim at ff_cold reached code 15, the production trim's code, with the cutoff 2.95 % high at worst over codes 5 to 10, and raised cal_err. The fifth decision at code 15 asks whether the filter at the 10 MHz tone still leads -278.28 deg, the threshold 4.1 % beyond the centred target. The AC run of the same bench at code 15 reads the filter's phase at 10 MHz at -281.79 deg at ff_cold, 3.5 deg behind the threshold, so the decision should have kept cal_err low. ff_hot, 2.94 % high at code 15 with -285.48 deg at the tone, kept it low.

The detector alone decides within 0.15 deg of its target at ff_cold with a 50 mV tone, and the calibration's tone at ff_cold is about 78 mV at the output, so the integrators swing about half as far again as in the detector bench. The cause was not traced in this issue. Candidates are the integrators' range at the larger tone, a delay of the injected current against the tone switches' drive, and the decision at the first integration after the fourth. The self-trim rows are met at ff_cold, and cal_err stands in signoff/pending until the cause is found.
