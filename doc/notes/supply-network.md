# Supply network of the assembly

The first assembly fed every leaf from the 2.6 um met4 spine lines that end in the vdd and vss pins, through one via3 and one via4 per drop. `tools/supply_network.py` on that GDS, with each leaf's current from the supply_network bench at tt, read 7 to 22 ohm from a pin to a leaf, a drop of 67 mV on vdd and 59 mV on vss, and up to 2.3 mA through a single via3 against the kit's 0.48 mA.

The leaves hold no met5, so the supplies now run on wide met5 over them: vdd down the left edge (40 um) with a plane below q193's split at y = 330 um, vss down the right edge (30 um) with a plane below the split on the right and a plane over the loop's lower half. Fingers 5 um wide run from the planes to every long trunk every 24 um, each with a pad holding a via3 array and a via4 column. Each rail gets a pin at the top of its own edge strap and another over the opposite side's plane, so that the two rails never cross on met5. The spine lines stay as a parallel path, their drops with two via3 cuts each.

The first version of the script joined every via3 to the met3 beneath it. A via3 over capm lands on a MIM's top plate, so the script shorted the MIM plates of the sections and read current through the loop's trunk. Cuts over capm are now left out of the network.
