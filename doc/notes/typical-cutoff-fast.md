# Typical macro trimmed to code 7, not 6

With the capacitors taken straight from the predistortion model in `design/sections.py`, the whole macro at tt ran 4.07 % fast at the nominal trim code 6 (trim bench: ratios 1.0447, 1.0420 and 1.0388 at codes 5, 8 and 10), and the procedure chose code 7. The trim range is asymmetric around code 6, so a typical part that lands off code 6 eats into the range that the slow or fast corner needs.

The ratios agree within 0.6 % across codes, so the error is a common scale and not a shape error of one section. Fix: every capacitor is drawn larger by the measured 1.0407 (`MACRO_SCALE` in `design/sections.py`), which moves the typical macro back to code 6.

The triode cell later moved to W = 1.4 um with its body at vcm, and the typical macro then ran 1.62 % slow (trim bench at tt: scale 0.984, code 5). The capacitors were scaled again by 0.98377, and the typical macro trims to code 6 with a scale of 1.001.
