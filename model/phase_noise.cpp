#include "model/phase_noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>

namespace lentick::model {

namespace {

constexpr double pi = 3.14159265358979323846;

// .noise integrates only over its own points, so a coarser sweep is refused rather than bridged
constexpr double widest_step_decades = 1.0 / 20;

std::string text(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

[[noreturn]] void fail(const std::string& message) { throw NoiseError(message); }

void check_grid(const Spectrum& spectrum, const std::vector<double>& grid, const std::string& what) {
    if (spectrum.hz != grid) fail(what + ": the spectrum is not on the integration grid");
}

// integral of a density from x to y inside the segment [fa, fb], S = sa (f / fa)^slope there
double segment(double fa, double fb, double sa, double sb, double x, double y) {
    if (sa <= 0 || sb <= 0) {
        auto at = [&](double f) { return sa + (sb - sa) * (f - fa) / (fb - fa); };
        return 0.5 * (at(x) + at(y)) * (y - x);
    }
    // sa fa times the integral of u^slope from x / fa to y / fa, with expm1 so that a 1/f segment stays exact
    const double b = std::log(sb / sa) / std::log(fb / fa) + 1;
    auto from_fa = [&](double f) {
        const double span = std::log(f / fa);
        return std::abs(b * span) < 1e-12 ? span : std::expm1(b * span) / b;
    };
    return sa * fa * (from_fa(y) - from_fa(x));
}

// the ngspice device of a noise column, less its "onoise." or "onoise_" prefix; empty for other columns
std::string device_of(const std::string& column) {
    const std::string prefix = "onoise";
    if (column.rfind(prefix, 0) != 0 || column.size() <= prefix.size() + 1 || column == "onoise_spectrum") return "";
    const char separator = column[prefix.size()];
    if (separator != '.' && separator != '_') return "";
    return column.substr(prefix.size() + 1);
}

// m.xring.xm2.msky130_fd_pr__pfet_01v8_lvt is device msky130... of kit instance xring.xm2
std::string instance_of(const std::string& device, const std::string& column, const std::string& what) {
    std::vector<std::string> parts;
    std::size_t start = 0;
    for (std::size_t at; (at = device.find('.', start)) != std::string::npos; start = at + 1)
        parts.push_back(device.substr(start, at - start));
    parts.push_back(device.substr(start));
    if (parts.size() < 3 || parts.front().size() != 1)
        fail(what + ": the column '" + column + "' names no instance in the form letter.path.device");
    std::string instance = parts[1];
    for (std::size_t k = 2; k + 1 < parts.size(); ++k) instance += "." + parts[k];
    return instance;
}

}  // namespace

void check_spectrum(const Spectrum& spectrum, const std::string& what) {
    const auto& hz = spectrum.hz;
    const auto& density = spectrum.density;
    if (hz.size() < 2 || density.size() != hz.size())
        fail(what + ": " + std::to_string(hz.size()) + " frequencies and " + std::to_string(density.size()) +
             " densities");
    for (std::size_t k = 0; k < hz.size(); ++k) {
        if (!std::isfinite(hz[k]) || !(hz[k] > 0) || (k > 0 && !(hz[k] > hz[k - 1])))
            fail(what + ": frequency " + text(hz[k]) + " Hz at point " + std::to_string(k) +
                 " is not positive and rising");
        if (!std::isfinite(density[k]) || density[k] < 0)
            fail(what + ": density " + text(density[k]) + " at " + text(hz[k]) + " Hz is negative or not a number");
    }
}

double density_at(const Spectrum& spectrum, double f_hz, const std::string& what) {
    const auto& hz = spectrum.hz;
    if (hz.empty() || !(f_hz >= hz.front() * (1 - 1e-9)) || !(f_hz <= hz.back() * (1 + 1e-9)))
        fail(what + ": " + text(f_hz) + " Hz is outside the spectrum" +
             (hz.empty() ? std::string() : ", which runs from " + text(hz.front()) + " to " + text(hz.back()) + " Hz"));
    const std::size_t k = std::clamp<std::size_t>(
        static_cast<std::size_t>(std::lower_bound(hz.begin(), hz.end(), f_hz) - hz.begin()), 1, hz.size() - 1);
    const double fa = hz[k - 1], fb = hz[k], sa = spectrum.density[k - 1], sb = spectrum.density[k];
    if (sa <= 0 || sb <= 0) return std::max(0.0, sa + (sb - sa) * (f_hz - fa) / (fb - fa));
    return sa * std::pow(sb / sa, std::log(f_hz / fa) / std::log(fb / fa));
}

Spectrum resampled(const Spectrum& spectrum, const std::vector<double>& grid, const std::string& what) {
    check_spectrum(spectrum, what);
    Spectrum result{grid, {}};
    for (double f : grid) result.density.push_back(density_at(spectrum, f, what));
    return result;
}

std::vector<double> log_grid(double low_hz, double high_hz, int per_decade) {
    if (!(low_hz > 0) || !(high_hz > low_hz) || per_decade < 1)
        fail("log_grid: no grid from " + text(low_hz) + " to " + text(high_hz) + " Hz");
    std::vector<double> grid;
    for (int k = 0;; ++k) {
        const double f = low_hz * std::pow(10.0, double(k) / per_decade);
        if (f >= high_hz * (1 - 1e-9)) break;
        grid.push_back(f);
    }
    grid.push_back(high_hz);
    return grid;
}

double integrated(const Spectrum& spectrum, double low_hz, double high_hz, const std::string& what) {
    check_spectrum(spectrum, what);
    const auto& hz = spectrum.hz;
    if (!(low_hz > 0) || !(high_hz > low_hz)) fail(what + ": the band " + text(low_hz) + " to " + text(high_hz) + " Hz is empty");
    if (hz.front() > low_hz * (1 + 1e-9) || hz.back() < high_hz * (1 - 1e-9))
        fail(what + ": the spectrum from " + text(hz.front()) + " to " + text(hz.back()) +
             " Hz does not cover the band " + text(low_hz) + " to " + text(high_hz) + " Hz");

    double power = 0;
    for (std::size_t k = 1; k < hz.size(); ++k) {
        const double x = std::max(hz[k - 1], low_hz), y = std::min(hz[k], high_hz);
        if (!(y > x)) continue;
        if (std::log10(hz[k] / hz[k - 1]) > widest_step_decades * (1 + 1e-4))
            fail(what + ": the step from " + text(hz[k - 1]) + " to " + text(hz[k]) + " Hz is wider than 1/20 decade");
        power += segment(hz[k - 1], hz[k], spectrum.density[k - 1], spectrum.density[k], x, y);
    }
    return power;
}

Spectrum sum(const std::vector<Spectrum>& spectra, const std::string& what) {
    if (spectra.empty()) fail(what + ": nothing to add");
    Spectrum total{spectra.front().hz, std::vector<double>(spectra.front().hz.size(), 0.0)};
    for (const Spectrum& spectrum : spectra) {
        check_spectrum(spectrum, what);
        check_grid(spectrum, total.hz, what);
        for (std::size_t k = 0; k < total.hz.size(); ++k) total.density[k] += spectrum.density[k];
    }
    return total;
}

std::vector<InstanceNoise> instance_noise(const std::vector<std::string>& names, const std::vector<double>& hz,
                                          const std::vector<std::vector<double>>& columns, const std::string& what) {
    if (names.size() != columns.size() + 1)
        fail(what + ": " + std::to_string(names.size()) + " names for " + std::to_string(columns.size()) + " columns");
    std::map<std::string, std::size_t> index;
    for (std::size_t i = 0; i < columns.size(); ++i) {
        const Spectrum column{hz, columns[i]};
        check_spectrum(column, what + ", column " + names[i + 1]);
        index[names[i + 1]] = i;
    }
    if (!index.count("onoise_spectrum")) fail(what + ": no onoise_spectrum column");

    // a device's own column is one that no other column extends by one more part after '.' or '_'
    auto is_source = [&](const std::string& name) {
        const std::size_t cut = name.find_last_of("._");
        return cut != std::string::npos && index.count(name.substr(0, cut)) && !device_of(name.substr(0, cut)).empty();
    };
    std::map<std::string, InstanceNoise> instances;
    std::vector<double> accounted(hz.size(), 0.0);
    for (const auto& [name, column] : index) {
        const std::string device = device_of(name);
        if (device.empty() || is_source(name)) continue;
        std::size_t flicker_column = columns.size();
        for (const char* suffix : {".1overf", "_1overf"})
            if (index.count(name + suffix)) flicker_column = index.at(name + suffix);
        if (flicker_column == columns.size()) fail(what + ": the device column '" + name + "' has no flicker column");

        const std::string instance = instance_of(device, name, what);
        InstanceNoise& noise = instances[instance];
        if (noise.instance.empty()) noise = {instance, {hz, std::vector<double>(hz.size(), 0.0)}, {hz, std::vector<double>(hz.size(), 0.0)}};
        for (std::size_t k = 0; k < hz.size(); ++k) {
            const double whole = columns[column][k] * columns[column][k];
            const double flicker = columns[flicker_column][k] * columns[flicker_column][k];
            // the printed digits can leave the flicker a hair above its device's total
            if (flicker > whole * (1 + 1e-6))
                fail(what + ": the flicker of '" + name + "' exceeds its total at " + text(hz[k]) + " Hz");
            noise.thermal.density[k] += std::max(0.0, whole - flicker);
            noise.flicker.density[k] += flicker;
            accounted[k] += whole;
        }
    }
    if (instances.empty()) fail(what + ": no device columns (pts_per_summary not set)");

    const auto& output = columns[index.at("onoise_spectrum")];
    for (std::size_t k = 0; k < hz.size(); ++k) {
        const double expected = output[k] * output[k];
        if (std::abs(accounted[k] - expected) > 0.02 * expected + 1e-300)
            fail(what + ": the devices add up to " + text(accounted[k] / expected * 100) +
                 " % of the output noise power at " + text(hz[k]) + " Hz, so a source is missed or counted twice");
    }

    std::vector<InstanceNoise> result;
    for (auto& [name, noise] : instances) result.push_back(std::move(noise));
    return result;
}

InstanceNoise group(const std::vector<InstanceNoise>& instances, const std::string& prefix, const std::string& name) {
    InstanceNoise total{name, {}, {}};
    for (const InstanceNoise& noise : instances) {
        if (noise.instance.rfind(prefix, 0) != 0) continue;
        if (total.thermal.hz.empty()) {
            total.thermal = total.flicker = {noise.thermal.hz, std::vector<double>(noise.thermal.hz.size(), 0.0)};
        }
        if (noise.thermal.hz != total.thermal.hz || noise.flicker.hz != total.thermal.hz)
            fail(name + ": the instances of " + prefix + " lie on different frequencies");
        for (std::size_t k = 0; k < total.thermal.hz.size(); ++k) {
            total.thermal.density[k] += noise.thermal.density[k];
            total.flicker.density[k] += noise.flicker.density[k];
        }
    }
    if (total.thermal.hz.empty()) fail(name + ": no instance starts with " + prefix);
    return total;
}

Spectrum gated(const InstanceNoise& noise, double duty, const std::string& what) {
    if (!(duty > 0) || !(duty <= 1)) fail(what + ": a duty of " + text(duty) + " is not a share of the cycle");
    check_spectrum(noise.thermal, what + " thermal");
    check_spectrum(noise.flicker, what + " flicker");
    if (noise.flicker.hz != noise.thermal.hz) fail(what + ": thermal and flicker lie on different frequencies");
    Spectrum result{noise.thermal.hz, {}};
    for (std::size_t k = 0; k < result.hz.size(); ++k)
        result.density.push_back(duty * noise.thermal.density[k] + duty * duty * noise.flicker.density[k]);
    return result;
}

double isf_at(const Isf& isf, double phase) {
    const auto& x = isf.phase;
    const auto& s = isf.shift_s_per_c;
    if (x.size() < 2 || s.size() != x.size())
        fail("isf: " + std::to_string(x.size()) + " phases and " + std::to_string(s.size()) + " shifts");
    for (std::size_t k = 0; k < x.size(); ++k) {
        if (!std::isfinite(x[k]) || x[k] < 0 || x[k] >= 1 || (k > 0 && !(x[k] > x[k - 1])))
            fail("isf: phase " + text(x[k]) + " at point " + std::to_string(k) + " is not rising within [0, 1)");
        if (!std::isfinite(s[k])) fail("isf: the shift at phase " + text(x[k]) + " is not a number");
    }
    if (!std::isfinite(phase)) fail("isf: the phase asked for is not a number");
    const double p = phase - std::floor(phase);

    // between the last point and the first one of the next cycle
    if (p < x.front() || p >= x.back()) {
        const double span = x.front() + 1 - x.back();
        const double from = p >= x.back() ? p - x.back() : p + 1 - x.back();
        return s.back() + (s.front() - s.back()) * from / span;
    }
    const std::size_t k = static_cast<std::size_t>(std::upper_bound(x.begin(), x.end(), p) - x.begin());
    return s[k - 1] + (s[k] - s[k - 1]) * (p - x[k - 1]) / (x[k] - x[k - 1]);
}

RingExcess ring_excess(const Isf& isf, const std::vector<BiasPoint>& points, int nodes,
                       const std::vector<double>& grid) {
    if (points.size() < 2) fail("ring: " + std::to_string(points.size()) + " bias points, at least 2 are needed");
    if (nodes < 1) fail("ring: no nodes");
    for (std::size_t k = 0; k < points.size(); ++k) {
        const double phase = points[k].phase;
        if (!std::isfinite(phase) || phase < 0 || phase >= 1 || (k > 0 && !(phase > points[k - 1].phase)))
            fail("ring: bias phase " + text(phase) + " at point " + std::to_string(k) + " is not rising within [0, 1)");
    }

    // (1/T) integral dtau as the periodic trapezoid over the bias phases
    const std::size_t n = points.size();
    std::vector<double> weight(n), shift(n);
    for (std::size_t k = 0; k < n; ++k) {
        const double before = k > 0 ? points[k - 1].phase : points[n - 1].phase - 1;
        const double after = k + 1 < n ? points[k + 1].phase : points[0].phase + 1;
        weight[k] = 0.5 * (after - before);
        shift[k] = isf_at(isf, points[k].phase);
    }

    // every bias point holds the same devices
    std::vector<std::string> devices;
    for (const InstanceNoise& device : points.front().devices) devices.push_back(device.instance);
    for (const BiasPoint& point : points) {
        std::vector<std::string> here;
        for (const InstanceNoise& device : point.devices) here.push_back(device.instance);
        if (here != devices)
            fail("ring: the bias point at phase " + text(point.phase) + " holds other devices than the first");
    }

    RingExcess excess{{grid, std::vector<double>(grid.size(), 0.0)}, {grid, std::vector<double>(grid.size(), 0.0)}};
    std::vector<double> diffusion(grid.size(), 0.0);
    for (std::size_t d = 0; d < devices.size(); ++d) {
        std::vector<double> modulation(grid.size(), 0.0);
        for (std::size_t k = 0; k < n; ++k) {
            const std::string what = "ring device " + devices[d] + " at phase " + text(points[k].phase);
            const Spectrum thermal = resampled(points[k].devices[d].thermal, grid, what + ", thermal");
            const Spectrum flicker = resampled(points[k].devices[d].flicker, grid, what + ", flicker");
            for (std::size_t i = 0; i < grid.size(); ++i) {
                diffusion[i] += weight[k] * shift[k] * shift[k] * thermal.density[i] / 2;
                modulation[i] += weight[k] * shift[k] * std::sqrt(flicker.density[i]);
            }
        }
        for (std::size_t i = 0; i < grid.size(); ++i) {
            const double w = 2 * pi * grid[i];
            excess.flicker.density[i] += nodes * modulation[i] * modulation[i] / (w * w);
        }
    }
    for (std::size_t i = 0; i < grid.size(); ++i)
        excess.thermal.density[i] = nodes * diffusion[i] / (2 * pi * pi * grid[i] * grid[i]);
    return excess;
}

Spectrum tuning_excess(const Spectrum& volts, double gain_hz_per_v, double ring_hz, double pole_hz,
                       const std::vector<double>& grid, const std::string& what) {
    if (!std::isfinite(gain_hz_per_v) || !(ring_hz > 0) || !(pole_hz > 0))
        fail(what + ": gain " + text(gain_hz_per_v) + " Hz/V, ring " + text(ring_hz) + " Hz and pole " + text(pole_hz) +
             " Hz are no tuning path");
    Spectrum excess = resampled(volts, grid, what);
    for (std::size_t i = 0; i < grid.size(); ++i) {
        const double w = 2 * pi * grid[i], ratio = grid[i] / pole_hz;
        excess.density[i] *= gain_hz_per_v * gain_hz_per_v / (w * w * ring_hz * ring_hz * (1 + ratio * ratio));
    }
    return excess;
}

Spectrum closed_loop(const Spectrum& open, const LoopGain& gain) {
    check_spectrum(open, "closed loop");
    Spectrum closed = open;
    for (std::size_t i = 0; i < closed.hz.size(); ++i) {
        const std::complex<double> g = gain(closed.hz[i]);
        if (!std::isfinite(g.real()) || !std::isfinite(g.imag()))
            fail("closed loop: the loop gain at " + text(closed.hz[i]) + " Hz is not a number");
        closed.density[i] /= std::norm(1.0 + g);
    }
    return closed;
}

double jitter_s(const Spectrum& excess, double low_hz, double high_hz) {
    return std::sqrt(integrated(excess, low_hz, high_hz, "jitter"));
}

double phase_noise_dbc(double excess_s2_per_hz, double carrier_hz) {
    if (!(excess_s2_per_hz > 0) || !std::isfinite(excess_s2_per_hz))
        fail("phase noise: an excess time density of " + text(excess_s2_per_hz) + " s^2/Hz has no level in dBc");
    const double w = 2 * pi * carrier_hz;
    return 10 * std::log10(w * w * excess_s2_per_hz / 2);
}

}  // namespace lentick::model
