#pragma once

#include <complex>
#include <functional>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace lentick::model {

// The ring's edges carry an excess time x(t), and the tile clock's edges the same time, so every source below is
// a one-sided density S_x(f) in s^2/Hz. Not counted: the reference's own jitter, and the jitter that the PFD, the
// dividers and the output buffers add on their own edges.

struct NoiseError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr double jitter_low_hz = 1e4;
constexpr double jitter_high_hz = 25e6;
constexpr int integration_points_per_decade = 100;
constexpr int table_points_per_decade = 20;

// a one-sided power density on rising frequencies (V^2/Hz, A^2/Hz or s^2/Hz)
struct Spectrum {
    std::vector<double> hz;
    std::vector<double> density;
};

// two or more points, frequencies finite, positive and rising, densities finite and not negative
void check_spectrum(const Spectrum& spectrum, const std::string& what);

// the density at f, a power law between the neighbouring points (straight where one end is zero); fails outside
// the sweep
double density_at(const Spectrum& spectrum, double f_hz, const std::string& what);

// the spectrum at every frequency of a grid, which the spectrum must cover
Spectrum resampled(const Spectrum& spectrum, const std::vector<double>& grid, const std::string& what);

// low to high at `per_decade` points a decade on whole steps from low, with high as the last point
std::vector<double> log_grid(double low_hz, double high_hz, int per_decade);

// the integral over [low, high], taken as a power law between neighbouring points
double integrated(const Spectrum& spectrum, double low_hz, double high_hz, const std::string& what);

// point by point sum of spectra on one grid
Spectrum sum(const std::vector<Spectrum>& spectra, const std::string& what);

// one instance of a .noise run: its flicker part, and the rest as its thermal part
struct InstanceNoise {
    std::string instance;
    Spectrum thermal, flicker;
};

// The instances of a noise1 plot written by wrdata (names[0] the frequency, names[i + 1] labelling columns[i],
// densities in V/rtHz). A device's own column (onoise.m.xring.xm2.msky130_fd_pr__pfet_01v8_lvt, or
// onoise_r.xfilter.xr.rbody for a kit resistor) sits beside its sources, among them the flicker source (.1overf or
// _1overf). Every device must have its flicker column, and the instances must add up to onoise_spectrum within 2 %
// at every frequency.
std::vector<InstanceNoise> instance_noise(const std::vector<std::string>& names, const std::vector<double>& hz,
                                          const std::vector<std::vector<double>>& columns, const std::string& what);

// the instances whose name starts with `prefix`, thermal and flicker added
InstanceNoise group(const std::vector<InstanceNoise>& instances, const std::string& prefix, const std::string& name);

// Noise of a device that conducts for a share `duty` of every reference cycle: the window's mean square passes the
// white part (duty S) and its mean alone the flicker part (duty^2 S), since flicker holds no power near the
// reference's harmonics.
Spectrum gated(const InstanceNoise& noise, double duty, const std::string& what);

// the ring's impulse sensitivity at one node: phases in [0, 1) rising, shift of the later edges per coulomb put in
struct Isf {
    std::vector<double> phase;
    std::vector<double> shift_s_per_c;
};

// the ISF at a phase, straight between its points and around the end of the cycle
double isf_at(const Isf& isf, double phase);

// the noise currents into the node whose held source is sensed, at one bias point of the cycle
struct BiasPoint {
    double phase = 0.0;
    std::vector<InstanceNoise> devices;
};

// the ring's own devices, open loop, on the grid, with `nodes` equivalent nodes:
//   thermal  c = (1/T) integral s^2 S_w / 2 dtau,                    S_x = nodes c / (2 pi^2 f^2)
//   flicker  m_d = (1/T) integral s sqrt(S_fl,d) dtau for device d,  S_x = nodes sum_d m_d^2 / (2 pi f)^2
struct RingExcess {
    Spectrum thermal, flicker;
};
RingExcess ring_excess(const Isf& isf, const std::vector<BiasPoint>& points, int nodes,
                       const std::vector<double>& grid);

// a voltage noise S_v on an input that tunes the ring by gain_hz_per_v around ring_hz, behind a first-order pole
// (infinite for none), open loop on the grid: S_x = K^2 |P|^2 S_v / ((2 pi f)^2 f0^2)
Spectrum tuning_excess(const Spectrum& volts, double gain_hz_per_v, double ring_hz, double pole_hz,
                       const std::vector<double>& grid, const std::string& what);
constexpr double no_pole = std::numeric_limits<double>::infinity();

// the loop's gain G(f); the ring's noise reaches the output through 1 / (1 + G)
using LoopGain = std::function<std::complex<double>(double f_hz)>;
Spectrum closed_loop(const Spectrum& open, const LoopGain& gain);

// rms jitter in seconds over [low, high]
double jitter_s(const Spectrum& excess, double low_hz = jitter_low_hz, double high_hz = jitter_high_hz);

// L(f) in dBc/Hz of a clock at carrier_hz whose edges carry S_x: 10 log10((2 pi fc)^2 S_x / 2)
double phase_noise_dbc(double excess_s2_per_hz, double carrier_hz);

}  // namespace lentick::model
