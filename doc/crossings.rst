Crossings of the oscillator
===========================

The vco bench (bias, regulator, ring, band bank and the CML divider load, every band across the span) was run once
at each crossing that the specification's ranges allow, outside CI. Every figure below comes from the schematic with
estimated parasitics. The swing check of the bench held at every point, so the ring oscillated with a rail-to-rail
buffered clock over the whole span at every crossing.

Runs
----

================= ======= ====== ====== =========== ========================
crossing          process vdd    temp   res and cap run folder
================= ======= ====== ====== =========== ========================
slow and cold     ss      1.71 V -40 C  high        build/osc/vco-slow-cold
fast and hot      ff      1.71 V 125 C  low         build/osc/vco-fast-hot
ss, low passives  ss      1.71 V 125 C  low         build/osc/vco-ss-low-rc
ff, high passives ff      1.89 V -40 C  high        build/osc/vco-ff-high-rc
================= ======= ====== ====== =========== ========================

The first two ran as ``signoff sim signoff/lentick.toml vco --corner slow --at temp=-40`` and
``signoff sim signoff/lentick.toml vco --corner fast --at temp=125 --at vdd=1.71``.

``signoff sim`` sets temperature and supply with ``--at`` but not the resistor and capacitor corners, so the last two
crossings ran from a scratch configuration outside the project, which holds the vco bench and the same cells and
names each corner's process, supply, temperature and ``res`` and ``cap``. Each crossing keeps the supply and
temperature of the slow or fast corner and swaps only the passives.

Results
-------

================================ ============== ============== ============== ==============
figure                           slow and cold  fast and hot   ss, low RC     ff, high RC
================================ ============== ============== ============== ==============
``fmin_mhz`` (at most 600)       282.6          473.2          365.5          403.1
``fmax_mhz`` (at least 1200)     1783.2         1674.6         1427.4         2217.1
``overlap_pct`` (at least 10)    51.6           55.2           59.0           45.5
``gain_max_per_v`` (at most 2.0) 1.22           0.75           1.18           1.05
``gain_min_per_v``               0.65           0.48           0.51           0.60
``probe_min_mhz``                379.9          558.4          451.4          561.9
``probe_max_mhz``                1352.1         1383.0         1161.2         1877.2
``trim_chord_error_pct``         50.8           31.7           51.8           29.7
``vreg`` over the span (V)       1.084 to 1.388 1.066 to 1.366 1.087 to 1.408 1.065 to 1.387
lowest clk high (share of vreg)  1.04           1.03           1.04           1.04
``cpu_s``                        274.0          261.3          273.8          333.2
verdict                          pass           pass           pass           pass
================================ ============== ============== ============== ==============

Every crossing meets the ring rows and ``ring_gain``. The clock's low level stayed within 6 mV of ground at every
point, and its high level at or above ``vreg`` (the divider's capacitive coupling lifts it a few percent).

Two figures need attention downstream, although no row judges them. At fast, 125 C and 1.71 V the lowest gain over
frequency is 0.48 /V, so a trim of Icp = 45 uA / K would ask for 94 uA at the top of band 0, above the pump's
77.5 uA. The trim chord differs from the local gain by up to 52%, because the gain falls by about 1.7 times across
the window in every band.

The ripple and cml benches were not run at the crossings. In scratch AC runs of the regulator on a 900 ohm load the
PSRR at 1 MHz is 36.5 to 37.1 dB at slow and cold and 27.8 to 28.1 dB at fast and hot, where ``vfix`` carries
-36 dB of the supply.
