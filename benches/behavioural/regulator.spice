* behavioural stand-in: vreg halfway between vctrl and a 1.44 V fixed point, with a 50 MHz pole

.subckt regulator vdd vss en vctrl pbias vreg
bfollow drive vss v = v(en) > 0.9 ? 0.5 * (v(vctrl) + 1.44) : 0
rpole drive vreg 1
cpole vreg vss 3.18n
.ends regulator
