Jitter and reference spur
=========================

The tile clock's jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
transient, so the model bench combines the ring's impulse sensitivity function (ISF), measured by charge kicks in
one transient, with ``.noise`` runs of every noise source at the lock point and the loop model's transfer. Every
figure on this page comes from the schematic with estimated wire loads and the drawn divider and converters
simulated from their extracted layout, through the loop model.

Lock point
----------

The jitter row is defined at 600 MHz out, which only N = 12 gives, so every corner is judged at the lock point of a
1200 MHz ring. The model bench gets that point without calibration runs of its own. Once the model has run on the
bench's measurements, ``lentick-model lock-point`` cold-starts the Verilated logic to N = 12 and prints the band and
pump code that the search and trim choose, with the ``vctrl`` at which that band's measured curve runs at 1200 MHz.
The pump's up and down currents and the PFD's reset pulse are then measured again at that code and ``vctrl``
(``pump_lock`` and ``pfd_lock``), and the ring's load, supply current and supply gain d f / d ``vreg`` are read off
the band's measured curve.

Sources
-------

Each source is written as a one-sided density S_x(f) of the excess time of the ring's edges, which the tile clock's
edges carry unchanged. The jitter is the square root of its integral from 10 kHz to 25 MHz, and L(f) at 600 MHz is
10 log10((2 pi 600 MHz)^2 S_x / 2). Every spectrum is integrated on its own points, as a power law between them,
and a step wider than 1/20 decade or a spectrum that does not cover the band fails the bench.

=============  ================================================  ================================================
Source         Run                                               Path to the output
=============  ================================================  ================================================
ring           ``benches/ringnoise.sp``: ring and band banks      ISF of one node, thermal part by its rms and
               with ``b0`` to ``b5`` and ``vreg`` held at 12      flicker by its mean with each device's own
               bias points of a quiet cycle of the ISF run,       modulation over the cycle, six equivalent nodes,
               current into the kicked node's source              then 1 / (1 + G)
regulator      ``benches/regnoise.sp``: bias and regulator with   supply gain of the ring, then 1 / (1 + G)
               the ring as its mean load, ``vctrl`` through the
               filter
pump           ``benches/pumpnoise.sp``: bias and pump with up    white part times the duty, flicker times its
               and down both on at the lock code, into the        square, then the ring gain behind the regulator's
               filter and the regulator                           pole and 1 / (1 + G)
filter         the filter resistor in the same run                ring gain, regulator pole, 1 / (1 + G)
bias           the bias block's devices in both runs              as the run it appears in, added as powers
=============  ================================================  ================================================

G is the loop model's open-loop gain at the lock point (``model/loop.hpp`` with the corner's filter, regulator pole,
divider latency, the band's gain and the pump current at the lock code). The duty is the PFD's reset pulse at the
lock code over the reference period. Not counted are the reference's own jitter and the jitter that the PFD, the
dividers and the output buffer add to their own edges. The bias reaches ``vreg`` and the pump through the same
devices, and the two paths are added as powers, so their correlation is not counted.

The equations are in ``model/phase_noise.hpp``. For the ring, with s(tau) the ISF in s/C and S_w, S_fl the white and
flicker current densities into the node at phase tau,

    S_x,thermal = 6 (1/T) integral s^2 S_w / 2 dtau / (2 pi^2 f^2),
    S_x,flicker = 6 sum over devices [ (1/T) integral s sqrt(S_fl) dtau ]^2 / (2 pi f)^2.

Impulse sensitivity
-------------------

One transient of the bias, regulator, ring, band banks and the extracted divider and converters at the lock point
(``benches/isf.sp``, trapezoidal integration at 200 steps a ring cycle) puts 20 kicks of 2 fC into ``b0`` at phases
spread over the cycle, and reads each kick's shift from the edges of all six nodes before and after it. The ring
settles within two cycles of a kick, but the regulator rings at about 90 MHz for some 20 cycles, so the kicks are 20
cycles apart and the run is 20 kicks x 20 cycles x 200 steps, 415 ns with its 48 quiet cycles and a 40 ns run that
sets the kicks on the measured period. That is four times the 100 ns aimed at, at 119 to 122 CPU s a corner in CI against
60 s. The run's settling, its linearity in the charge (a doubled kick doubles the shift within 3 %) and the same
function on ``b2`` shifted by its place in the ring are in ``doc/notes/isf-linearity.rst`` (``make isf-check`` at tt,
outside CI because it costs three runs).

Reference spur
--------------

A static phase offset leaves a charge on the filter each reference cycle and a ripple on ``vctrl``, which
frequency-modulates the ring. The model bench runs the PFD, pump, filter and regulator at the lock code for three
reference cycles (``benches/model_spur.sp``, the ring as its mean load) with the feedback edge 100 ps behind the
reference, 100 ps ahead of it, and at the pump's own offset, t_on (I_down - I_up) / I, from its currents and reset
pulse at the lock code. The first harmonic of ``vctrl`` over the last two cycles, with the ramp of the net charge
taken out, goes through the regulator's pole and the band's gain to a peak deviation of the ring, which the
divide-by-2 halves. Each sideband of narrowband FM stands at beta / 2. The row's figure, ``spur_dbc``, is the worse of
the two 100 ps runs, the largest static offset that ``phase_error_pump`` allows, so it is a bound. The spur at the
pump's own offset is printed beside it as ``spur_nominal_dbc``.

Results
-------

The figures below are from the model bench in one ``bash .ci/run`` of revision ac5d624 in a clean clone beside the
project (2026-12-25, 06:55 to 07:30 UTC), schematic with the extracted divider and converters, through the loop
model. The jitter figures are estimates. Each source's jitter is its own integral over the band, and its share is
its part of the total jitter power.

=====================================  ===============  ===============  ===============
Figure                                 tt               slow             fast
=====================================  ===============  ===============  ===============
lock point: band, code, ``vctrl``      1, 24, 1.056 V   0, 29, 1.054 V   2, 19, 1.012 V
PFD reset pulse at the lock code       607 ps           865 ps           436 ps
ring gain, supply gain                 0.95, 1.91 GHz/V 0.79, 1.60 GHz/V 1.08, 2.18 GHz/V
ISF rms, mean (ps/fC)                  0.246, -0.044    0.282, -0.022    0.236, -0.018
``jitter_ps`` (limit 12 ps rms)        4.21             4.81             3.83
ring                                   0.77 (3.4 %)     0.95 (3.9 %)     0.75 (3.9 %)
regulator                              2.68 (40.6 %)    2.86 (35.4 %)    2.64 (47.6 %)
pump                                   2.60 (37.9 %)    3.36 (48.8 %)    1.86 (23.7 %)
filter resistor                        1.18 (7.9 %)     1.25 (6.7 %)     1.12 (8.6 %)
bias                                   1.35 (10.3 %)    1.09 (5.2 %)     1.54 (16.3 %)
flicker's share of the ring's own      32.2 %           27.8 %           34.8 %
``spur_dbc``, bound at 100 ps          -39.2 dBc        -42.6 dBc        -38.8 dBc
ripple at 50 MHz, worse of the two     2.42 mV (early)  2.06 mV (early)  2.20 mV (early)
pump's own offset                      9.3 ps           7.1 ps           8.7 ps
``spur_nominal_dbc``                   -57.3 dBc        -69.9 dBc        -59.1 dBc
=====================================  ===============  ===============  ===============

The worst corner is slow, with 4.81 ps against 12 ps. There the pump's share is the largest, with the longest reset
pulse (865 ps, a duty of 4.3 %). The regulator and the pump set the jitter at every corner, and the ring's own
devices give under 1 ps. At slow the bias block's flicker is the largest source below about 200 kHz. The spur's bound
is met at every corner. A feedback edge 100 ps early gave a larger ripple than one 100 ps late at every corner. The
cause was not examined, and the worse of the two is the row's figure.

Under the pump-reference fault, which halves the pump current, the same bench in that CI run gave 6.15, 5.83 and 5.79
ps at tt, slow and fast.

.. image:: phase_noise.png

The plot is the slow corner of that run, drawn by ``gnuplot -e "run='build/signoff/lentick/spec/model/slow'"
doc/phase_noise.gp`` in the CI clone.
