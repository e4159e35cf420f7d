Small unlocked oscillation at fast and 125 C
============================================

With 6 um regeneration pairs, the scratch cml bench at fast, 125 C and 1.71 V with a stand-in buffer on 0.70 V
failed below 417 MHz. Starting from the balanced operating point, the divider settled into an oscillation of
about 0.17 V differential at 476 MHz that ignored the input, and it stayed there for 600 input cycles. With a
differential initial condition the same deck divided at full swing, so the two states coexist. The likely cause
is too little small-signal gain in the hold phase at this corner, which has the lowest load resistance. The
regeneration pairs were widened to 8 um (7 um already divided in the same deck), and the load capacitors were
trimmed from 11.3 to 10.9 um to bring the self-oscillation back to 420 MHz.
