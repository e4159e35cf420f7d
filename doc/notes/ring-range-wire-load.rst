Ring range lost to the fitted wire loads
========================================

With the wire rule fitted to the drawn cells applied to the ring, its buffers and the band banks, every ring node
carries 17 to 21 fF of wiring instead of 7.6 fF, together with 4.1 fF on each buffer's middle node and 4 to 6 fF on
each open plate. The ring before this change (NMOS 6 um at 0.3 um, PMOS 10 um at 0.35 um) then reaches only
1118.7 MHz in band 0 at slow and ``vctrl`` = 1.30 V in a scratch run with every fitted load in place, against the
1320 MHz of the divider's upper edge, and the target of 1200 MHz lies outside the guard of every band.

Cause
-----

The wiring does not grow with the devices, so with stages of the old width it is about a quarter of a
node's capacitance in band 0. ``vreg`` at the top of slow cannot rise by more than about 0.04 V, because the vfix
copy devices there have 0.258 V against 0.176 V of saturation, so the range has to come from the stages themselves.

Fix
---

The ring devices are 2.25 times wider (NMOS 13.5 um in two fingers at 0.3 um, PMOS 22.5 um in five fingers), and the
cross-coupled inverters keep their share. The stage pitch grows from 16 to 21.3 um. Wider stages would leave the
bands short of range at the bottom of fast, so the band bank's plates were made 1.95 times larger in area, with
their switches in proportion. The bank is then 10.5 um wide and 26 um tall, and a node spans 52.3 um (b0 to b3)
or 73.7 um (b4, b5), which gives 20.0 and 25.4 fF of wiring with the 5 um route to the bank. The ring buffers are
unchanged, so their share of a node falls with the wider stages. The regulator's pass device is twice as wide (300
um), for 2.9 mA at the top of slow against 1.56 mA before, and keeps ``vreg`` at 1.376 V there.

The vco bench then gives the figures below (runs ``build/try/ring-vco-*-3``).

====================== ======== ======== ========
figure                 tt       slow     fast
====================== ======== ======== ========
``fmax_mhz``           1729.6   1390.5   2105.4
``fmin_mhz``           390.2    320.9    486.6
``overlap_pct``        64.4     54.1     71.8
``gain_max_per_v``     1.16     1.06     1.30
``guard_margin_mv``    93.2     26.2     58.2
====================== ======== ======== ========

At the tt lock point (band 1, 1200 MHz, ``vctrl`` about 1.06 V) the ring draws 2.42 mA against 1.33 mA before, so
the loop's power rises by about 2.0 mW, to about 13.1 mW from the 11.11 mW of the hold run. The lock bench's hold run at
revision 546c27c measured 13.28 mW at tt (run ``build/try/w-lock-tt``), against the limit of 14 mW, and 12.65 and 13.84
mW at slow and fast, which the power row does not judge.

The regulator keeps its rows with the heavier ring. The ripple bench gives a shift of 0.106 %, 0.106 % and 0.118 % at
tt, slow and fast (runs ``build/try/ring-ripple-*-3``). In scratch runs with the ring as its mean load at the 1200
MHz lock point, as the agree bench's noise run takes it (``build/try/ring-regnoise``), the noise on ``vreg`` from 1
to 25 MHz is 49.4 uV at tt and 63.4 uV at slow against 49.3 and 63.6 uV for the committed regulator and ring in the
same runs. The heavier load lowers the loop gain, so the ``vctrl`` to ``vreg`` response in the same stand-in
(``build/try/ring-regac``) peaks by 1.6 dB at tt against 2.8 dB before and not at all at slow. The agree bench
remains the measure of the noise row. It gave 52.10, 67.17 and 41.94 uV at tt, slow and fast on revision 56cf763
(runs ``build/try/v-agree-*``), against the limit of 70 uV.

Attempts
--------

Every attempt below is a scratch run in ``build/try/ring-gen`` with the fitted loads. The stage factor multiplies
the old ring's devices and the cross-coupled pair, the bank factor the plates' area and the switches. The
slow figures are band 0 at 1.30 V. The tt current is the ring's at 1200 MHz in the band nearest that frequency at
Vmid, and the power is 11.11 mW plus 1.8 V times its rise over the 1.33 mA of the old ring. Runs c0 to c3 took
the committed bias cell and the committed regulator's wire loads at slow.

======= ====== ===== ============ ============ ============ =========== =================================
run     stage  bank  slow fmax    slow current tt current   power       note
                     MHz          mA           mA           mW
======= ====== ===== ============ ============ ============ =========== =================================
c0      1      1     1118.7       1.51                                  old ring
c17     1.75   1     1375.9       2.40         1.83         12.0
c2      2      1.5   1389.2       2.67         2.13         12.6
c2b     2      1     1440.3       2.67         2.20         12.7
c2c     2      0.8   1463.5       2.67         2.02         12.4
c2d     2      1.25  1413.8       2.66         1.99         12.3        bench: guard -114.9 mV at fast
c25     2.5    1.8   1459.1       3.17         2.37         13.0
c3      3      2     1514.3       3.67         2.57         13.3
e1      2      1.6   1380.1       2.64         2.16         12.6
e2      2      1.8   1360.6       2.63         2.27         12.8
e3      2.25   1.9   1395.9       2.88         2.36         13.0        bench: guard 31.2 / 13.9 mV
e4      2.25   1.95  1391.1       2.90         2.41         13.1        kept
======= ====== ===== ============ ============ ============ =========== =================================

From the old ring, each further 0.25 of stage factor costs about 0.25 mA at the top of slow and, at a fixed
bank, about 0.1 mA at the tt lock point (0.2 mW). A larger bank costs only lock-point current, about 0.1 mA for each
0.2 of bank factor, because it moves the 1200 MHz point up in ``vctrl``.

The bank decides the guard. A small bank (c2d, bench runs ``build/try/ring-vco-*-1``) keeps the slow corner's
handoff from band 0 to band 1 wide (57.7 mV) but leaves band 7 at fast too fast to cover 600 MHz (-114.9 mV, and
``fmin_mhz`` 596.7 MHz). A larger bank moves band 1 down at slow and narrows that handoff. The bank of e3 (runs
``build/try/ring-vco-*-2``) left 31.2 mV at slow and 13.9 mV at fast, and the kept bank of e4 leaves 26.2 and 58.2
mV.

The scratch runs at tt and fast of c17 to c2d first took a header with the slow corner's resistors and capacitors,
which set ``vreg`` at the bottom of fast 0.05 V low and band 7 there about 30 % slow. Their fast figures are not
given, and the tt currents above come from reruns with the bench's headers.
