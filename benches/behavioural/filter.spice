* behavioural stand-in: the loop filter without its presets, which the lock run does not use

.subckt filter vdd vss vctrl preset1 preset0
rzero vctrl c1top 8k
cintegral c1top vss 45p
cripple vctrl vss 0.95p
.ends filter
