# Unequal loads on the output pair

With its routes of equal length and width, the first extraction of the assembly gave outp 100.7 fF of route load and outn 137.7 fF.

## Cause

Each pair's two spine lines lay side by side at 0.5 um spacing. outn's other neighbour was the vss line beside vtune, which runs its whole 380 um to the top edge, while outp's other neighbour (a2n) ends about 30 um above outp's run. outn thus had a second long neighbour at 0.5 um that outp lacked.

## Fix

The spine leaves a free track after every pair, and each negative net is routed beside its positive one where the leaves allow it. The output pair is now 100.1 and 118.9 fF, a2p and a2n 112.7 and 100.7 fF, and the remaining part follows the leaves under the met5 runs. The spine grew by 8.5 um, which costs about 5,600 um2 of the macro.
