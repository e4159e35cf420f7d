#pragma once

namespace lentick::model {

// Sideband of the tile clock at the reference offset, in dBc, from a ripple of amplitude ripple_v at the reference
// frequency on vctrl. The regulator passes it to vreg through its pole, the ring turns it into a peak deviation
// K |H| V, and the divide-by-2 halves that; each sideband of narrowband FM stands at beta / 2.
double reference_spur_dbc(double ripple_v, double gain_hz_per_v, double regulator_pole_hz, int ring_to_tile = 2);

}  // namespace lentick::model
