TSPC divider: skewed ratio bits
===============================

With the single load register, a step from 7 to 8 in which n3 arrived 200 ps before n0 to n2 gave one cycle of 15
whenever the load edge fell inside the skew (n3 switching between 225 and at least 350 ps before the load clock
crossed mid-supply, tt, 600 MHz, 25 ps steps). The register took the new n3 with the old n0 to n2 (1111), which any
single sample of skewed bits can do. The double sample described in "TSPC divider: mixed ratio from a clean change"
removed it, and with 200 ps of skew in four orders (n3 first, n3 last, LSB first, MSB first) no cycle other than 7
or 8 was seen. Launching all four bits together, half a reference period from the load edge, keeps them away from
both sampling edges as well.
