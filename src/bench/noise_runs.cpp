#include "bench/jitter.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>

#include "model/loop.hpp"
#include "model/phase_noise.hpp"
#include "model/small_signal.hpp"

namespace fs = std::filesystem;

namespace lentick {

namespace {

using model::InstanceNoise;
using model::Spectrum;

constexpr int ring_bias_points = 12;
constexpr int equivalent_nodes = 6;
constexpr double vreg_tolerance_v = 3e-3;
constexpr double load_tolerance = 0.03;
constexpr double vctrl_tolerance_v = 1e-4;

// the check's curve and the PFD's reset pulse at the lock code, near 600 ps at tt
constexpr double curve_step_v = 0.05;
constexpr std::size_t curve_cycles = 16;
constexpr double check_on_time_s = 600e-12;

// the model's errors carry the run that gave its input
template <typename Step>
auto modelled(const std::string& what, Step step) -> decltype(step()) {
    try {
        return step();
    } catch (const MeasureError&) {
        throw;
    } catch (const std::exception& error) {
        throw MeasureError(what + ": " + error.what());
    }
}

std::vector<InstanceNoise> instances(const std::string& folder, const std::string& file) {
    const std::string path = (fs::path(folder) / file).string();
    const Table table = read_noise_wrdata(path);
    return modelled(path, [&] { return model::instance_noise(table.names, table.time, table.columns, path); });
}

// every instance belongs to one of the prefixes
void check_instances(const std::vector<InstanceNoise>& noise, const std::vector<std::string>& prefixes,
                     const std::string& what) {
    for (const InstanceNoise& instance : noise) {
        const bool known = std::any_of(prefixes.begin(), prefixes.end(), [&](const std::string& prefix) {
            return instance.instance.rfind(prefix, 0) == 0;
        });
        if (!known) throw MeasureError(what + ": the instance " + instance.instance + " belongs to no source");
    }
}

// a quantity of the band's curve at v, and its slope there, from the parabola through the three nearest points
struct Local {
    double value, slope;
};
Local local(const RingCurve& band, const std::vector<double>& values, double v, const std::string& what) {
    const auto& x = band.vctrl;
    if (x.size() < 3 || values.size() != x.size())
        throw MeasureError("band " + std::to_string(band.band) + " curve: " + std::to_string(x.size()) +
                           " points for its " + what + ", at least 3 are needed");
    for (std::size_t k = 0; k < x.size(); ++k)
        if (!std::isfinite(x[k]) || !std::isfinite(values[k]) || (k > 0 && !(x[k] > x[k - 1])))
            throw MeasureError("band " + std::to_string(band.band) + " curve: point " + std::to_string(k) +
                               " of its " + what + " is not a number or its vctrl does not rise");
    if (v < x.front() || v > x.back())
        throw MeasureError("band " + std::to_string(band.band) + " curve: the lock's vctrl " + std::to_string(v) +
                           " V lies outside its points");

    // the pair around v and the nearer of their neighbours
    const std::size_t above = std::lower_bound(x.begin(), x.end(), v) - x.begin();
    const std::size_t below = std::min(above > 0 ? above - 1 : 0, x.size() - 2);
    const bool lower = below > 0 && (below + 2 >= x.size() || v - x[below - 1] <= x[below + 2] - v);
    const std::size_t first = std::min(lower ? below - 1 : below, x.size() - 3);
    const double x0 = x[first], x1 = x[first + 1], x2 = x[first + 2];
    const double y0 = values[first], y1 = values[first + 1], y2 = values[first + 2];
    const double l0 = (v - x1) * (v - x2) / ((x0 - x1) * (x0 - x2));
    const double l1 = (v - x0) * (v - x2) / ((x1 - x0) * (x1 - x2));
    const double l2 = (v - x0) * (v - x1) / ((x2 - x0) * (x2 - x1));
    const double d0 = (2 * v - x1 - x2) / ((x0 - x1) * (x0 - x2));
    const double d1 = (2 * v - x0 - x2) / ((x1 - x0) * (x1 - x2));
    const double d2 = (2 * v - x0 - x1) / ((x2 - x0) * (x2 - x1));
    return {y0 * l0 + y1 * l1 + y2 * l2, y0 * d0 + y1 * d1 + y2 * d2};
}

double power(const Spectrum& excess, double low_hz = model::jitter_low_hz, double high_hz = model::jitter_high_hz) {
    const double jitter = model::jitter_s(excess, low_hz, high_hz);
    return jitter * jitter;
}

}  // namespace

JitterEstimate jitter_estimate(const Bench& bench, const model::Parameters& parameters, const LockPoint& lock,
                               const RingCurve& band, const ImpulseSensitivity& isf, double on_time_s) {
    JitterEstimate estimate;
    Lap lap(bench);
    lap();
    if (band.band != lock.band)
        throw MeasureError("the ring curve is of band " + std::to_string(band.band) + ", the lock's is " +
                           std::to_string(lock.band));
    if (!(lock.ring_hz > 0) || !(lock.gain_hz_per_v > 0) || !(lock.icp_a > 0))
        throw MeasureError("the lock point has no ring frequency, gain or pump current");
    if (!(on_time_s > 0) || on_time_s * reference_hz >= 1)
        throw MeasureError("an on-time of " + std::to_string(on_time_s * 1e12) + " ps is no share of a reference cycle");
    estimate.duty = on_time_s * reference_hz;

    // the ring at the lock point from the band's curve
    const Local frequency = local(band, band.hz, lock.vctrl_v, "frequency");
    const Local vreg = local(band, band.vreg, lock.vctrl_v, "vreg");
    const Local current = local(band, band.current, lock.vctrl_v, "current");
    if (!(vreg.slope > 0) || !(frequency.slope > 0) || !(current.slope > 0))
        throw MeasureError("band " + std::to_string(band.band) +
                           " curve: the ring's vreg, frequency or current does not rise with vctrl at the lock point");
    estimate.vreg_v = vreg.value;
    estimate.ring_current_a = current.value;
    estimate.supply_gain_hz_per_v = frequency.slope / vreg.slope;
    estimate.load_s = current.slope / vreg.slope;
    estimate.load_rest_a = current.value - estimate.load_s * vreg.value;
    // the ring takes a charge C vreg from vreg every cycle, so I / (vreg f) is the capacitance that it switches
    estimate.load_f = current.value / (vreg.value * frequency.value);

    // ring: twelve bias points in one run, the held node's source sensed
    if (isf.bias_phase.size() != ring_bias_points || isf.bias_volts.size() != ring_bias_points)
        throw MeasureError("the ring's noise run takes " + std::to_string(ring_bias_points) + " bias points, the ISF run gave " +
                           std::to_string(isf.bias_phase.size()));
    if (isf.node < 0 || isf.node >= ring_nodes) throw MeasureError("the ISF names no ring node " + std::to_string(isf.node));
    Parameters ring_parameters = {{"band", double(lock.band)}, {"node", double(isf.node)}};
    for (int point = 0; point < ring_bias_points; ++point) {
        const NodeVoltages& volts = isf.bias_volts[point];
        for (int node = 0; node < ring_nodes; ++node)
            ring_parameters.push_back({"b" + std::to_string(node) + "_" + std::to_string(point), volts[node]});
        ring_parameters.push_back({"vreg_" + std::to_string(point), volts[ring_nodes]});
    }
    const std::string ring_folder = bench.simulate("ringnoise", "noise_ring", ring_parameters);
    estimate.ring_cpu_s = lap();
    noise_log(ring_folder, ring_bias_points);
    std::vector<model::BiasPoint> points;
    for (int point = 0; point < ring_bias_points; ++point)
        points.push_back({isf.bias_phase[point], instances(ring_folder, "noise" + std::to_string(point) + ".dat")});

    // regulator and bias on vreg, the ring as its mean load
    const std::string regulator_folder = bench.simulate("regnoise", "noise_regulator",
                                                        {{"vctrl", lock.vctrl_v},
                                                         {"rfilter", parameters.filter_r_ohm},
                                                         {"cfilter1", parameters.filter_c1_f},
                                                         {"cfilter2", parameters.vctrl_c_f},
                                                         {"gring", estimate.load_s},
                                                         {"irest", estimate.load_rest_a},
                                                         {"cring", estimate.load_f}});
    estimate.regulator_cpu_s = lap();
    {
        const std::string log = noise_log(regulator_folder, 1);
        const double held = printed(log, "op_vreg", regulator_folder), load = printed(log, "op_load", regulator_folder);
        const double vctrl = printed(log, "op_vctrl", regulator_folder);
        if (std::abs(held - vreg.value) > vreg_tolerance_v)
            throw MeasureError("the regulator's noise run holds vreg at " + std::to_string(held) + " V, not the curve's " +
                               std::to_string(vreg.value) + " V");
        if (std::abs(load / current.value - 1) > load_tolerance)
            throw MeasureError("the regulator's noise run loads it with " + std::to_string(load * 1e3) +
                               " mA, not the ring's " + std::to_string(current.value * 1e3) + " mA");
        if (std::abs(vctrl - lock.vctrl_v) > vctrl_tolerance_v)
            throw MeasureError("the regulator's noise run holds vctrl at " + std::to_string(vctrl) + " V");
    }
    const auto on_vreg = instances(regulator_folder, "noise.dat");
    check_instances(on_vreg, {"xregulator.", "xbias."}, regulator_folder);

    // pump and filter on vctrl, with up and down both on
    const std::string pump_folder = bench.simulate("pumpnoise", "noise_pump",
                                                   {{"icp", double(lock.code)},
                                                    {"vctrl", lock.vctrl_v},
                                                    {"gring", estimate.load_s},
                                                    {"irest", estimate.load_rest_a},
                                                    {"cring", estimate.load_f}});
    estimate.pump_cpu_s = lap();
    {
        const std::string log = noise_log(pump_folder, 1);
        const double vctrl = printed(log, "op_vctrl", pump_folder);
        if (std::abs(vctrl - lock.vctrl_v) > vctrl_tolerance_v)
            throw MeasureError("the pump's noise run holds vctrl at " + std::to_string(vctrl) + " V");
    }
    const auto on_vctrl = instances(pump_folder, "noise.dat");
    check_instances(on_vctrl, {"xpump.", "xbias.", "xfilter.", "xregulator."}, pump_folder);

    // each source's excess time through the loop
    const auto grid = model::log_grid(model::jitter_low_hz, model::jitter_high_hz, model::integration_points_per_decade);
    const LoopParameters loop = model::small_signal(parameters, lock.gain_hz_per_v, lock.ratio, lock.icp_a);
    const model::LoopGain gain = [&](double f) { return open_loop_gain(loop, f); };
    const double supply_gain = estimate.supply_gain_hz_per_v, tuning_gain = lock.gain_hz_per_v, f0 = lock.ring_hz;
    const double pole = parameters.regulator_pole_hz;

    model::Spectrum ring, regulator, pump, filter, bias;
    double ring_flicker = 0;
    modelled("jitter estimate", [&] {
        const model::Isf shape{isf.phase, isf.shift_s_per_c};
        const model::RingExcess own = model::ring_excess(shape, points, equivalent_nodes, grid);
        ring = model::closed_loop(model::sum({own.thermal, own.flicker}, "ring"), gain);
        ring_flicker = power(model::closed_loop(own.flicker, gain));

        const InstanceNoise regulator_vreg = model::group(on_vreg, "xregulator.", "regulator on vreg");
        const InstanceNoise bias_vreg = model::group(on_vreg, "xbias.", "bias on vreg");
        regulator = model::closed_loop(
            model::tuning_excess(model::gated(regulator_vreg, 1.0, "regulator"), supply_gain, f0, model::no_pole, grid,
                                 "regulator on vreg"),
            gain);

        const InstanceNoise pump_vctrl = model::group(on_vctrl, "xpump.", "pump on vctrl");
        const InstanceNoise bias_vctrl = model::group(on_vctrl, "xbias.", "bias on vctrl");
        const InstanceNoise filter_vctrl = model::group(on_vctrl, "xfilter.", "filter on vctrl");
        pump = model::closed_loop(model::tuning_excess(model::gated(pump_vctrl, estimate.duty, "pump"), tuning_gain, f0,
                                                       pole, grid, "pump on vctrl"),
                                  gain);
        filter = model::closed_loop(model::tuning_excess(model::gated(filter_vctrl, 1.0, "filter"), tuning_gain, f0,
                                                         pole, grid, "filter on vctrl"),
                                    gain);
        // the bias reaches vreg and the pump through the same devices; the two paths are added as powers
        bias = model::closed_loop(
            model::sum({model::tuning_excess(model::gated(bias_vreg, 1.0, "bias"), supply_gain, f0, model::no_pole,
                                             grid, "bias on vreg"),
                        model::tuning_excess(model::gated(bias_vctrl, estimate.duty, "bias"), tuning_gain, f0, pole,
                                             grid, "bias on vctrl")},
                       "bias"),
            gain);
        return 0;
    });
    const Spectrum total = modelled("jitter estimate", [&] { return model::sum({ring, regulator, pump, filter, bias}, "total"); });

    const double total_power = power(total);
    auto share = [&](const Spectrum& source) { return power(source) / total_power * 100; };
    estimate.jitter_ps = std::sqrt(total_power) * 1e12;
    estimate.ring_ps = std::sqrt(power(ring)) * 1e12;
    estimate.regulator_ps = std::sqrt(power(regulator)) * 1e12;
    estimate.pump_ps = std::sqrt(power(pump)) * 1e12;
    estimate.filter_ps = std::sqrt(power(filter)) * 1e12;
    estimate.bias_ps = std::sqrt(power(bias)) * 1e12;
    estimate.ring_pct = share(ring);
    estimate.regulator_pct = share(regulator);
    estimate.pump_pct = share(pump);
    estimate.filter_pct = share(filter);
    estimate.bias_pct = share(bias);
    estimate.ring_flicker_pct = ring_flicker / power(ring) * 100;

    // L(f) of the tile clock
    estimate.table = bench.folder + "/phase_noise.dat";
    std::ofstream table(estimate.table);
    if (!table) throw MeasureError("cannot write " + estimate.table);
    table << "# offset_hz total_dbc ring_dbc regulator_dbc pump_dbc filter_dbc bias_dbc\n";
    const double tile_hz = lock.ring_hz / 2;
    modelled(estimate.table, [&] {
        for (double f : model::log_grid(model::jitter_low_hz, model::jitter_high_hz, model::table_points_per_decade)) {
            char row[200];
            std::snprintf(row, sizeof row, "%.6e", f);
            table << row;
            for (const Spectrum* source : std::initializer_list<const Spectrum*>{&total, &ring, &regulator, &pump, &filter, &bias}) {
                std::snprintf(row, sizeof row, " %.3f",
                              model::phase_noise_dbc(model::density_at(*source, f, "phase noise table"), tile_hz));
                table << row;
            }
            table << "\n";
        }
        return 0;
    });
    if (!table) throw MeasureError("cannot write " + estimate.table);
    return estimate;
}

int noise_check(const Bench& bench) {
    Lap lap(bench);
    const std::string case_path = bench.root + "/tests/cases/model/tt.params";
    const LockPoint lock = lock_point(bench, case_path);
    const model::Parameters parameters =
        modelled(case_path, [&] { return model::read_parameters(case_path); });
    lap();

    // the lock band around vctrl from short ring runs, bounded by the lock's frequency
    RingCurve band;
    band.band = lock.band;
    for (double step : {-curve_step_v, 0.0, curve_step_v}) {
        const double vctrl = lock.vctrl_v + step;
        char run[40];
        std::snprintf(run, sizeof run, "noise_curve_%04.0f", vctrl * 1000);
        const RingPoint point = ring_point_short(bench, lock.band, vctrl, run, 0.85 * lock.ring_hz,
                                                 1.15 * lock.ring_hz, curve_cycles);
        band.vctrl.push_back(vctrl);
        band.hz.push_back(point.frequency_hz);
        band.vreg.push_back(point.vreg_v);
        band.current.push_back(point.current_a);
    }
    const double curve_cpu = lap();
    const ImpulseSensitivity isf = impulse_sensitivity(bench, lock, "isf");
    const double isf_cpu = lap();
    const JitterEstimate estimate = jitter_estimate(bench, parameters, lock, band, isf, check_on_time_s);

    std::printf("noise check at %s on the lock point of tests/cases/model/tt.params, an estimate from .noise and the "
                "ISF through the loop model\n", bench.corner.c_str());
    std::printf("jitter from 10 kHz to 25 MHz: %.3f ps rms\n", estimate.jitter_ps);
    std::printf("  ring      %.3f ps, %.1f %% of the power (flicker %.1f %% of its own)\n", estimate.ring_ps,
                estimate.ring_pct, estimate.ring_flicker_pct);
    std::printf("  regulator %.3f ps, %.1f %%\n", estimate.regulator_ps, estimate.regulator_pct);
    std::printf("  pump      %.3f ps, %.1f %% (duty %.2f %%)\n", estimate.pump_ps, estimate.pump_pct,
                estimate.duty * 100);
    std::printf("  filter    %.3f ps, %.1f %%\n", estimate.filter_ps, estimate.filter_pct);
    std::printf("  bias      %.3f ps, %.1f %%\n", estimate.bias_ps, estimate.bias_pct);
    std::printf("ring at the lock point: vreg %.4f V, %.3f mA, supply gain %.3f GHz/V, load %.3f mS, %.3f mA and "
                "%.1f fF\n", estimate.vreg_v, estimate.ring_current_a * 1e3, estimate.supply_gain_hz_per_v / 1e9,
                estimate.load_s * 1e3, estimate.load_rest_a * 1e3, estimate.load_f * 1e15);
    std::printf("ISF at node b%d: %zu kicks, ring %.1f MHz\n", isf.node, isf.phase.size(), isf.ring_hz / 1e6);
    std::printf("CPU: ring noise %.1f s, regulator noise %.1f s, pump noise %.1f s, curve runs %.1f s, ISF run %.1f s\n",
                estimate.ring_cpu_s, estimate.regulator_cpu_s, estimate.pump_cpu_s, curve_cpu, isf_cpu);
    std::printf("phase noise table: %s\n", estimate.table.c_str());
    return 0;
}

}  // namespace lentick
