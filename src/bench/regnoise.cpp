#include <cmath>
#include <cstdio>
#include <filesystem>

#include "bench/driver.hpp"
#include "bench/loop_runs.hpp"

namespace fs = std::filesystem;

namespace lentick {

namespace {

constexpr double band_low_hz = 1e6;
constexpr double band_high_hz = 25e6;
constexpr double reported_hz[] = {1e6, 10e6, 25e6};
constexpr double vreg_tolerance_v = 3e-3;
constexpr double load_tolerance = 0.03;

}  // namespace

// The regulator's noise at the lock point that the agree bench calibrates to: that bench finds the 1200 MHz lock
// point by the logic's calibration, fits the ring's load there and measures the filter's impedance, which are the
// inputs of this run, so the noise run is made there and its figures carry the prefix noise_.
void regulator_noise(const Bench& bench, const Calibration& calibration, const OscillatorFit& fit,
                     const FilterFit& filter) {
    const double cpu_before = bench.cpu_seconds();
    const double conductance_s = fit.current.slope;
    const double current_a = fit.current.value;
    const double rest_a = current_a - conductance_s * fit.vreg_start;
    std::printf("noise run load: band %d, vctrl %.4f V, vreg %.4f V, %.3f mA, %.3f mS, %.1f fF\n", calibration.band,
                calibration.vctrl_start, fit.vreg_start, current_a * 1e3, conductance_s * 1e3,
                fit.capacitance_f * 1e15);
    std::printf("noise run filter: %.0f ohm, c1 %.1f pF, c2 %.2f pF\n", filter.r_ohm, filter.c1_f * 1e12,
                filter.c2_f * 1e12);
    if (!(conductance_s > 0)) throw MeasureError("the ring's current does not rise with vreg at the lock point");

    const std::string folder = bench.simulate("regnoise", "noise",
                                              {{"vctrl", calibration.vctrl_start},
                                               {"rfilter", filter.r_ohm},
                                               {"cfilter1", filter.c1_f},
                                               {"cfilter2", filter.c2_f},
                                               {"gring", conductance_s},
                                               {"irest", rest_a},
                                               {"cring", fit.capacitance_f}});
    const double noise_cpu = bench.cpu_seconds() - cpu_before;
    const std::string log = noise_log(folder, 1);

    const double vreg = printed(log, "op_vreg", folder), load = printed(log, "op_load", folder);
    const double vctrl = printed(log, "op_vctrl", folder), supply = printed(log, "op_supply", folder);
    std::printf("noise run operating point: vreg %.4f V against %.4f V in the ring runs, load %.3f mA, vctrl %.4f V\n",
                vreg, fit.vreg_start, load * 1e3, vctrl);
    if (std::abs(vreg - fit.vreg_start) > vreg_tolerance_v)
        throw MeasureError("the noise run holds vreg at " + std::to_string(vreg) + " V, not the ring runs' " +
                           std::to_string(fit.vreg_start) + " V");
    if (std::abs(load / current_a - 1) > load_tolerance)
        throw MeasureError("the noise run's load draws " + std::to_string(load * 1e3) + " mA, not the ring's " +
                           std::to_string(current_a * 1e3) + " mA");
    if (std::abs(vctrl - calibration.vctrl_start) > 1e-4)
        throw MeasureError("the noise run holds vctrl at " + std::to_string(vctrl) + " V");

    // the band's noise and who makes it
    const Table noise = read_noise_wrdata((fs::path(folder) / "noise.dat").string());
    const auto& density = noise.column("onoise_spectrum");
    const double rms_v = integrated_rms(noise.time, density, band_low_hz, band_high_hz);
    const NoiseBudget budget = noise_contributors(noise, band_low_hz, band_high_hz);
    if (budget.sources.size() < 3) throw MeasureError("the noise run holds fewer than three noisy instances");
    std::printf("noise run, largest contributors: %s %.1f %%, %s %.1f %%, %s %.1f %% (instances account for %.2f %% "
                "of the total)\n", budget.sources[0].instance.c_str(), budget.sources[0].share_pct,
                budget.sources[1].instance.c_str(), budget.sources[1].share_pct, budget.sources[2].instance.c_str(),
                budget.sources[2].share_pct, budget.accounted_pct);

    print_figure("noise_vreg_uv", rms_v * 1e6);
    print_figure("noise_share1_pct", budget.sources[0].share_pct);
    print_figure("noise_share2_pct", budget.sources[1].share_pct);
    print_figure("noise_share3_pct", budget.sources[2].share_pct);
    for (double hz : reported_hz)
        print_figure("noise_density_" + std::to_string(int(hz / 1e6)) + "mhz_nv",
                     density_at(noise.time, density, hz) * 1e9);
    print_figure("noise_band", calibration.band);
    print_figure("noise_vctrl_v", calibration.vctrl_start);
    print_figure("noise_vreg_v", fit.vreg_start);
    print_figure("noise_load_ma", current_a * 1e3);
    print_figure("noise_load_ms", conductance_s * 1e3);
    print_figure("noise_load_ff", fit.capacitance_f * 1e15);
    print_figure("noise_bias_regulator_ua", (supply - load) * 1e6);
    print_figure("noise_cpu_s", noise_cpu);
}

}  // namespace lentick
