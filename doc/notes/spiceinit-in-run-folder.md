# A .spiceinit in the run folder hid signoff's own

The first version of the ngspice runner in `tatrim/spice.py` wrote `set num_threads=1` into a `.spiceinit` in each run folder. ngspice reads the `.spiceinit` of its working folder in place of the one that signoff names through `SPICE_USERINIT_DIR`, so every command bench lost `ngbehavior=hsa` and the other settings that signoff gives its own runs. We checked the order with two init files that each echo a word: the working folder's won.

Fix: the runner writes no init file. It refuses a deck that does not carry `set num_threads=1` in its own `.control` block, and every bench deck has one.
