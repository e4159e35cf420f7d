* behavioural stand-in: the loop filter without its presets, which the lock run does not use

.subckt filter vdd vss vctrl preset1 preset0
rzero vctrl inner 8k
cintegral inner vss 55p
cripple vctrl vss 0.95p
.ends filter
