Pump reference loop oscillation
===============================

In a transient of the PFD driving the pump at tt (code 16, phase steps of 10 to 200 ps), ng settled
at first and then broke into a sustained oscillation of 68 mV peak to peak, which modulated both
pump currents. An AC run with the loop opened at the reference OTA input showed a crossover of 180 MHz
and a phase margin of -26 degrees, because the OTA drove the sink gates with a 20 uA tail and the second
pole sits at the 72 kohm reference resistor. The OTA now runs on 7.5 uA with a long, narrow input pair,
which gives crossovers of 3 to 43 MHz and at least 50 degrees of margin over codes 0 to 31 at all three
corners, and ng stays within 0.1 mV in the same transient.
