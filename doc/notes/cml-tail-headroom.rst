Tail source out of saturation at a small buffer swing
=====================================================

With the replica setting the injection gates to 1.02 V, the shared tail node of each latch sat between 0.14 and
0.24 V with a 0.7 V buffer swing (tt, scratch divider bench with an ideal clock at 840 MHz). The 1 um tail device
then left saturation, and the divider current moved from 1.10 mA at 0.7 V swing to 1.17 mA at 1.3 V. The replica's
source resistor was lengthened from 20 to 50 um, which lifts the gate bias to 1.20 V and the tail node above
0.27 V. The current then changed by 1.4% (1.163 to 1.179 mA) between the two swings.
