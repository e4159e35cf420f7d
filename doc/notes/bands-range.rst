Band bank too small for the narrower vreg span
==============================================

With ``vreg`` halfway between ``vctrl`` and ``vfix``, a band spans only about 1.6 times across the control window,
and the bank of the first landing moved the ring by 1.65 times from code 0 to code 7 (scratch ring bench in
build/osc/scratch, tt, ``vreg`` held at 1.2 V). Band 7 at fast then stays near 1000 MHz at the bottom of the window,
so ``ring_low`` cannot be met. Every plate was made three times larger, with its switch three times wider, which
gives 2.9 times on the same bench. The larger bit 0 plate then moved the period by 12% more than half of bit 1, so
bit 0 was trimmed and bits 1 and 2 enlarged slightly, for equal period steps and a ratio of 3.0 (1419 and 474 MHz at
tt and 1.2 V). The fast corner's band 7 reaches 526 MHz at 1.09 V, and the slow corner's band 0 1362 MHz at 1.36 V.
