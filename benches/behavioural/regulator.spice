* behavioural stand-in: unity follower with a 50 MHz pole

.subckt regulator vdd vss en vctrl pbias vreg
bfollow drive vss v = v(en) > 0.9 ? v(vctrl) : 0
rpole drive vreg 1
cpole vreg vss 3.18n
.ends regulator
