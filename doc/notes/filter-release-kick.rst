Filter step at release
======================

A bench that releases the preset from Vmid at tt showed vctrl and c1top stepping up by 3.5 mV at
release and then creeping upwards, with a DC leakage into vctrl of 0.13 nA at tt and 5 nA at slow.
The buffer bias was cut together with the switches, so the drive node kicked c1top, and afterwards the
drive node floated towards vdd and leaked through the lvt switches. The buffer is now held on for a few
ns after the switches open, each path is two switches in series with the middle node parked on the far
rail in release, and the switches next to c1top are a quarter of their first size. The step is now
about 2 mV and the DC leakage into vctrl is below 2 pA at tt and 0.2 nA at slow.
