Pump leakage with en low
========================

With en low at the slow corner, a DC run with vctrl held at 0.70 to 1.30 V showed about 0.7 nA flowing
from the pump into vctrl. The unit sources were off, so their common nodes floated towards the rails,
and the vctrl switches then sat at zero gate drive with their full subthreshold current. Two minimum-size
clamps now park the up source node at vss and the down source node at vdd while en is low, which turns
both switches hard off, and the leakage is below 10 pA at slow and below 1 pA at tt and fast.
