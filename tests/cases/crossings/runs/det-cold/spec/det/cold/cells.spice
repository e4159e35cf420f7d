* pfd
.subckt pfd vdd vss ref fb up upb dn dnb
.ends pfd

* pulse_detector
.subckt pulse_detector vdd vss ref up dn late
.ends pulse_detector
