Detector precharge window
=========================

The first detector restored its sense node to only 1.63 V at tt. The precharge runs from the falling ref edge until
the delayed ref falls too, which was about 0.4 ns with delay inverters of 0.5 um length, and two 2 um PMOS devices
in series could not charge the 34 fF node within it. The threshold was then set by a drop of 0.74 V instead of the
0.91 V to the threshold inverter's switching point, and it would have moved with the window's length at every corner
(scratch run at tt under build/detector/scratch, with sense saved).

The delay inverters now have 0.8 um length, which gives a window of about 1.0 ns at tt and 0.77 ns at fast, and both
precharge devices are 4 um wide. Sense returns to the supply within the window at tt. The same delay sets how long
`late` stays valid after ref falls, which the bench measures at every corner (``hold_ps``).
