Pump reference OTA offset
=========================

The first DC run of the pump at tt held rref 24 mV below the half-supply tap, which raised every unit
current by about 3 %. The OTA had lvt loads, so its mirror node sat near 1.05 V while its output (ng)
sat near 0.69 V, and the load mismatch appeared as input offset. Standard-vt loads put the mirror node
next to ng, and the offset fell below 1 mV.
