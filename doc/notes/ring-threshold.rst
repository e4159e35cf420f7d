Ring devices too slow at the bottom of the window
=================================================

The first ring used the standard pfet_01v8 at 0.30 um, and on a scratch ring bench at tt with vreg held at 1.0 V
the buffered clock had a period of about 16 ns instead of near 1 ns. At 0.30 um that PMOS has a threshold near
1 V and carries about 0.02 uA/um at 0.70 V, so it is off over most of the control window. The ring and its buffers
now use nfet_01v8_lvt at 0.30 um and pfet_01v8_lvt at 0.35 um, which is the shortest length the kit allows for that
device.
