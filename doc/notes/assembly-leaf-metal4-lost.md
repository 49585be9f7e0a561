# Assembly pads on the leaves' metal4

The first complete tatrim passed KLayout's connectivity of metal3 to metal5 but failed LVS: 306 nets in the layout against 308 in the schematic, with the macro's outp joined to biquad_q052's xp and a2p joined to a2n inside biquad_q071.

## Cause

layout/tatrim.py keeps every pad and jog of its own 0.3 um clear of the leaves' metal4. Each leaf's metal4 was taken as a region over the leaf's own layout object, which went out of scope once the leaf was copied in, so the region was empty and every placement passed the check. Two pads then landed on metal4 links inside the sections (q052's outp pad at 738.5, 355.4 um and q071's a2n pad at 503.7, 377.2 um).

## Fix

The region is merged when the leaf is read, which copies its shapes out of the leaf's layout. The same script then places both pads elsewhere on their trunks, and `make macro-extracted` matches the whole macro (3,012 devices before the parallel fingers are merged).
