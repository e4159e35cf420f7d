Filter preset settling at the slow corner
=========================================

The first buffer (300 uA tail, outputs sensed before the switches) settled the preset bench steps at
slow in 200 to 236 ns, against 200 ns. The tail device had a high overdrive and fell into triode at
Vlo, the narrow input pair gave little gm into 55 pF, and the on-resistance of the C1 switch was outside
the loop. The tail was widened to a low overdrive (400 uA at tt), the lvt pair was widened for
weak-inversion gm, and the buffer now senses c1top behind its switches. The same steps settle within
63 to 105 ns at tt, slow and fast.
