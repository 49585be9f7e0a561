# Off-grid via3 cuts after the capacitor rescale

With the capacitor unit at 12.2 um the drawn section was clean, but at 11.945 um (the loop's scale of 0.95865) `signoff run signoff/biquad_q193.toml` at 0fbf41e (2026-12-23) failed on the MIM contacts: KLayout found 841 via3 cuts narrower than 0.2 um (via3.1_a), 508 longer than 0.2 um (via3.1_b) and 229 spaced under 0.2 um (via3.2), and Magic 283 contacts under 0.32 um.

Cause: the script centred each row of cuts in the unit and snapped every corner of a cut to the 5 nm grid on its own. A centre that fell on half a grid step rounded one edge up and the other down, and two neighbouring cuts could round toward each other.

Fix: the first cut of a row now starts on the grid, and each cut is placed by its snapped centre, so every cut keeps its drawn size and pitch whatever the unit side. Both decks are clean again.
