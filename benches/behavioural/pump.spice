* behavioural stand-in: ideal steered currents of code x 2.5 uA

.subckt pump vdd vss up upb dn dnb en icp4 icp3 icp2 icp1 icp0 nbias vctrl
bsource vss vctrl i = 2.5u * (16*u(v(icp4)-0.9) + 8*u(v(icp3)-0.9) + 4*u(v(icp2)-0.9) + 2*u(v(icp1)-0.9)
+ + u(v(icp0)-0.9)) * u(v(en)-0.9) * (u(v(up)-0.9) - u(v(dn)-0.9))
.ends pump
