Loop model
==========

The loop model in ``model/`` is event-driven. Its events are the reference edges, every 20 ns, and the feedback
edges. Between two events the pump current is constant, so the filter, the regulator pole and the ring phase are
solved in closed form or over short sub-intervals. The control logic is the RTL of ``rtl/`` compiled by Verilator.
The model drives its reference clock, feedback edges, ``late`` and register port, and reads back band, pump code,
preset, enables, ratio and status. No part of the logic is written again in C++.

Equations
---------

The filter is R in series with C1, and C2 (every capacitance on ``vctrl``) to ground. For a constant current I
from the pump, with the total capacitance C = C1 + C2 and the time constant tau = R C1 C2 / C,

    vctrl(t) = a + b t + e exp(-t / tau),  b = I / C,

where a and e follow from ``vctrl`` and C1's top plate at the start of the interval. A preset drives both nodes to
its ladder voltage with the measured preset settling time as a first-order time constant, and it overrides the
pump. The regulator is a first-order pole on the ring's control, so its output is the exact response of that pole
to the waveform above. The ring's frequency against ``vctrl`` is a monotone cubic through the band's measured
rows, and its phase is integrated over sub-intervals of 100 ps on which the frequency is taken as linear.

The PFD sets up on a reference edge and down on a feedback edge, and clears both one reset width after the
second. The pump's up and down currents come from the measured table, linear in ``vctrl`` within a code and in
code between the codes measured. The TSPC divider gives a feedback edge after 2N ring cycles, with N from the
logic's ratio output loaded at the end of a cycle, one divider latency later. ``late`` is raised in a reference
cycle whose up and down pulses differ by more than the detector's measured threshold and is cleared after the
reference falls.

The small-signal figures use the loop equations of ``model/loop.hpp``: T(s) = Icp Z(s) K / (2N s) with the PFD's
sampling as half a reference period of delay, the regulator pole and the divider latency. Bandwidth is the
open-loop unity crossover, where the phase margin is read, and the closed-loop -3 dB frequency is printed beside
it. K is the band's measured local gain at the lock point and Icp the current that the Verilated trim sets from the
counts that the model simulates, in each of eight phases of the count window against the feedback edge.

Parameters
----------

The model bench measures every parameter at its corner on the schematic and writes them to ``params.txt`` in its
run folder, whose first line names the run relative to the project. The same file format holds the committed cases
in ``tests/cases/model``.

======================== ======================================================================================
record                   source
======================== ======================================================================================
``vdd_v``, ``ladder_v``  the corner's supply, and the preset ladder's taps at 0.70, 1.00 and 1.30 V x vdd / 1.8
``filter_r_ohm``,        AC admittance of ``vctrl`` with the filter, pump, regulator, ring and wire attached, at
``filter_c1_f``,         100 kHz, 10 MHz and 100 MHz
``vctrl_c_f``
``regulator_pole_hz``    AC from ``vctrl`` to ``vreg`` at Vmid, the lower of bands 0 and 7
``pfd_reset_s``          PFD transient at zero phase error, loaded by the pump
``divider_latency_s``    ring buffer, CML divider, converters and TSPC divider at N = 6 and 12, the longer
``cml_range_hz``         the CML divider's lowest and highest divided ring frequency, from the cml deck
``preset_settle_s``      one preset step, Vmid to Vhi
``detector_threshold_s`` the lower threshold of the detector deck, ``benches/detector.sp``
``band``                 ring frequency and supply current of every band over the ladder's span (vco deck)
``pump``                 up and down currents against ``vctrl`` for codes 1, 4, 8, 12, 16, 22 and 31
======================== ======================================================================================

A missing, repeated or unknown record, or a line that does not parse, stops the model with the line named.

Figures
-------

``figures PARAMS`` prints ``bw_min_mhz``, ``bw_max_mhz`` and ``pm_min_deg`` over every ratio 6 to 12 in every band
that holds it inside the guarded window after trim, ``step_settle_us`` for the worst single 50 MHz step up or
down, each settled to 100 ppm with the tile clock ungated, ``range_settle_us`` for 6 to 12 and 12 to 6 including
the search, and ``cml_excursions``, the moments at which the ring leaves the divider's range over cold start, the
table, searches, hops and steps. A run that does not settle within its cycle limit prints no figure and fails.

``lock-point PARAMS`` cold-starts the logic to N = 12 and prints the band, the pump code and the ``vctrl`` at which
that band runs at 1200 MHz, with the band's gain and the pump current there, for the model bench's jitter and spur
runs.

``logic CASES OUT`` runs the logic bench's self-checking cases on ``tests/cases/model/tt.params``, on the two
cases that ``derive`` writes from it, with every band scaled so that 1200 MHz, and then 600 MHz, is out of reach,
and on the two temperature cases below. It prints ``failures`` and ``unreachable_flagged`` and lists every case
with its verdict in OUT.

Two of the cases compare the logic's choice with the rule that the benches calibrate with. After a cold start to
every ratio 6 to 12 on each of the tt, -40 C and 125 C cases, the band table that the Verilated logic holds is read
back (``model/lentick_ctrl.vlt`` makes it public), every count must lie within one of its exact value from the
band's curve, and ``centred_band`` and ``trim_code_of_counts`` of ``model/loop.hpp`` on that table must give the logic's
band and code. Another case cold-starts to N = 10 and 12 on the tt case and requires the band, among those that the
guard accepts on every count next to the exact ones, whose lock point on its curve lies nearest Vmid. The rule
before the centred choice locked those in band 1 at 0.818 V and in band 0 at 0.751 V, and failed the case.

Temperature cases
-----------------

``make model-case`` runs the model bench at tt three times, at 25, -40 and 125 C (``--at temp=``), and copies each
run's parameters to ``tt.params``, ``tt_cold.params`` and ``tt_hot.params`` with a first line that names the run
and the revision. In each direction the logic bench cold-starts on one temperature's case at N = 6, 9 and 12, then
moves every band's frequency at each ``vctrl`` linearly to the other case's curve over 200 us of loop time while
locked, and then steps one ratio at a time up to 12, down to 6 and back to 12, so that the steps and hops rely on
the table counted at the first temperature. Only the band curves move. The case fails on a lost lock during the
drift, on a preset after calibration (which only a loss of lock or a failed step or hop would start), on a change
that does not lock again, and on ``vctrl`` outside 0.70 to 1.30 V x vdd / 1.8. The window is judged on C1's plate,
which carries the operating point, because a step's pump pulses put up to Icp R (about 0.45 V) on ``vctrl`` itself
for a few nanoseconds of each cycle. The line also gives the range at the reference edges, the gated hops and the
divider excursions.

Not modelled
------------

The event-driven model carries no noise. The jitter and the reference spur are estimated by the model bench from its
own noise and impulse sensitivity runs through the loop's small-signal transfer (``doc/phase_noise.rst``). In the
temperature cases the pump, filter, regulator, divider
and detector keep the calibration temperature's values.
