Output buffer: slow rise into 200 fF
====================================

With the first sizing (final inverter 16 um PMOS and 7 um NMOS) the output rose in 163 ps and fell in 119 ps (10 to
90%) into 200 fF, in a scratch deck of the buffer alone at tt and 600 MHz. The pull-up of the last stage was too
weak for the 150 ps limit. The final PMOS was widened to 20 um and the predriver to 2.4 um NMOS and 5.6 um PMOS,
which gives 136 ps rise and 122 ps fall in the divider bench at tt and 600 MHz.
