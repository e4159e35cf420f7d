#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <string>
#include <vector>

#include "bench/driver.hpp"
#include "model/loop.hpp"

namespace lentick {

namespace {

constexpr double ramp_s = 1e-9;
constexpr double reference_s = 1.0 / reference_hz;

// three reference periods between the two steps are 21.5 tile clocks, so the step back can be placed at any point
// of an 8-cycle while the step out stays at least half a clock away from the load edge of its own cycle
constexpr double clock_hz = 21.5 / (3 * reference_s);
constexpr int hold_periods = 3;

// the register is released well before the earliest step, and the first launching edge at zero shift is the
// falling reference edge after 50 ns, by which the divider has run two cycles of 7 at every corner
constexpr double release_s = 40e-9;
constexpr double earliest_launch_s = 50e-9;
constexpr double tail_s = 70e-9;

// launch time of the word less the divider's load edge (ld rising) that follows it; the review's mixed word came
// from launches 225 to 275 ps before that edge
const std::vector<double> target_offsets_s = {-400e-12, -300e-12, -225e-12, -150e-12, -75e-12};

// steps out at these fractions of the 7-cycle, for the rest of the cycle
const std::vector<double> spread_fractions = {0.15, 0.4, 0.65};

// a launch this close to a load edge may or may not be taken at that edge, so a step back is never planned on it
constexpr double unsure_s = 500e-12;

struct Edges {
    std::vector<double> clk, fb, load, ref_fall;
    std::vector<std::vector<double>> bits;  // n3 to n0, both directions
};

Edges read_edges(const Bench& bench, const std::string& folder) {
    const Table table = bench.waveforms(folder, "ratio.dat");
    const double level = 0.5 * bench.vdd;
    auto both = [&](const std::string& name) {
        auto up = crossings(table.time, table.column(name), level, Edge::rising);
        const auto down = crossings(table.time, table.column(name), level, Edge::falling);
        up.insert(up.end(), down.begin(), down.end());
        std::sort(up.begin(), up.end());
        return up;
    };
    Edges edges;
    edges.clk = crossings(table.time, table.column("v(clk)"), level, Edge::rising);
    edges.fb = crossings(table.time, table.column("v(fb)"), level, Edge::rising);
    edges.load = crossings(table.time, table.column("v(xdiv.ld)"), level, Edge::rising);
    edges.ref_fall = crossings(table.time, table.column("v(ref)"), level, Edge::falling);
    for (const char* bit : {"v(n3)", "v(n2)", "v(n1)", "v(n0)"}) edges.bits.push_back(both(bit));
    return edges;
}

struct Launch {
    double mean_s = 0.0;
    std::vector<double> bits_s;
    double skew_s = 0.0;
};

// every bit must switch within 2 ns after the launching reference edge
Launch find_launch(const Edges& edges, double ref_edge, const std::string& what) {
    Launch launch;
    for (const auto& bit : edges.bits) {
        const auto hit = std::find_if(bit.begin(), bit.end(), [&](double t) { return t > ref_edge; });
        if (hit == bit.end() || *hit > ref_edge + 2e-9)
            throw MeasureError(what + ": a ratio bit did not switch within 2 ns of the reference edge at " +
                               std::to_string(ref_edge * 1e9) + " ns");
        launch.bits_s.push_back(*hit);
    }
    const auto [low, high] = std::minmax_element(launch.bits_s.begin(), launch.bits_s.end());
    launch.skew_s = *high - *low;
    for (double t : launch.bits_s) launch.mean_s += t / launch.bits_s.size();
    return launch;
}

struct Grid {
    double fb_s = 0.0;      // a feedback edge of the 7-cycles before the first step
    double load_s = 0.0;    // a load edge of the same cycles
    double launch_delay_s = 0.0;
    double first_fall_s = 0.0;  // the launching reference edge at zero shift
    double check_from_s = 0.0;
    double load_in_eight_s = 0.0;  // load edge after the start of an 8-cycle, once measured
    double back_delay_s = 0.0;     // the register's delay on the step back, once measured
};

double on_grid_after(double origin, double period, double t) {
    return origin + std::ceil((t - origin) / period) * period;
}

struct Plan {
    double shift_s;
    int targeted_step;  // 0 for the step to 8, 1 for the step back, -1 for neither
    double target_s;
};

}  // namespace

int ratio_bench(const Bench& bench) {
    const double clock_s = 1.0 / clock_hz;
    const double seven_s = 7 * clock_s;
    const double eight_s = 8 * clock_s;
    const double hold_s = hold_periods * reference_s;

    auto parameters = [&](double shift, double word1, double word2, double stop) -> Parameters {
        return {{"fclk", clock_hz}, {"fref", reference_hz}, {"tramp", ramp_s}, {"tshift", shift},
                {"trelease", release_s}, {"tword1", word1}, {"tword2", word2}, {"tstop", stop}};
    };

    // power-up run: the 7-cycles that every run shares up to its first step, and the register's delay
    Grid grid;
    {
        const double fall = std::ceil(earliest_launch_s / reference_s - 0.5) * reference_s + 0.5 * reference_s;
        const std::string folder =
            bench.simulate("ratio", "power_up", parameters(0.0, fall - 0.5 * reference_s, 1.0, fall + 3e-9));
        const Edges edges = read_edges(bench, folder);
        const auto ref = std::find_if(edges.ref_fall.begin(), edges.ref_fall.end(),
                                      [&](double t) { return t > earliest_launch_s; });
        if (ref == edges.ref_fall.end()) throw MeasureError("power-up run: no falling reference edge after 50 ns");
        grid.first_fall_s = *ref;
        grid.launch_delay_s = find_launch(edges, *ref, "power-up run").mean_s - *ref;

        // the cycle that ends next after the launch must already be a 7, and every run is checked from its start
        std::vector<double> before;
        for (double t : edges.fb)
            if (t < grid.first_fall_s + 3e-9) before.push_back(t);
        if (before.size() < 2) throw MeasureError("power-up run: fewer than two feedback edges before 53 ns");
        const double start = before[before.size() - 2];
        int count = 0;
        for (double edge : edges.clk) count += edge > start && edge <= before.back();
        if (count != 7)
            throw MeasureError("power-up run: the cycle from " + std::to_string(start * 1e9) + " ns holds " +
                               std::to_string(count) + " clock edges, not 7");
        grid.check_from_s = start;
        grid.fb_s = before.back();
        std::vector<double> loads;
        for (double t : edges.load)
            if (t > grid.check_from_s && t < grid.first_fall_s) loads.push_back(t);
        if (loads.empty()) throw MeasureError("power-up run: no load edge in the 7-cycles before the first step");
        grid.load_s = loads.back();
        std::printf("power-up: 7-cycles from %.3f ns, load edge %.3f ns after a feedback edge, register delay %.1f ps\n",
                    grid.check_from_s * 1e9, std::fmod(grid.load_s - grid.fb_s + 10 * seven_s, seven_s) * 1e9,
                    grid.launch_delay_s * 1e12);
    }

    // step out placed on a load edge of the 7-cycles
    auto plan_out = [&](double target) {
        const double earliest = grid.first_fall_s + grid.launch_delay_s;
        const double load = on_grid_after(grid.load_s, seven_s, earliest - target);
        const double shift = load + target - earliest;
        return Plan{shift, 0, target};
    };

    auto plan_spread = [&](double fraction) {
        const double earliest = grid.first_fall_s + grid.launch_delay_s;
        const double place = on_grid_after(grid.fb_s + fraction * seven_s, seven_s, earliest);
        return Plan{place - earliest, -1, 0.0};
    };

    // step back placed on a load edge of the 8-cycles, with the step out clear of its own load edge
    auto plan_back = [&](double target) {
        const double earliest = grid.first_fall_s + grid.launch_delay_s;
        double best_shift = -1.0, best_error = std::numeric_limits<double>::infinity();
        for (double shift = 0.0; shift < reference_s; shift += 1e-12) {
            const double out = earliest + shift;
            const double taken = on_grid_after(grid.load_s, seven_s, out);
            if (taken - out < unsure_s || out - (taken - seven_s) < unsure_s) continue;
            const double loaded = taken + seven_s;
            const double eights = on_grid_after(grid.fb_s, seven_s, loaded);
            const double back = earliest - grid.launch_delay_s + shift + hold_s + grid.back_delay_s;
            const double load = on_grid_after(eights + grid.load_in_eight_s, eight_s, back - target);
            const double error = std::abs(back - load - target);
            if (error < best_error) best_error = error, best_shift = shift;
        }
        if (best_shift < 0) throw MeasureError("no reference shift places the step back on an 8-cycle load edge");
        return Plan{best_shift, 1, target};
    };

    int wrong_cycles = 0, missing_steps = 0, steps = 0;
    double fb_distance = std::numeric_limits<double>::infinity();
    double load_distance = std::numeric_limits<double>::infinity();
    double worst_skew = 0.0;
    std::vector<double> phases;

    auto run_plan = [&](const Plan& plan, const std::string& name) {
        const double fall1 = grid.first_fall_s + plan.shift_s;
        const double fall2 = fall1 + hold_s;
        const std::string folder = bench.simulate(
            "ratio", name,
            parameters(plan.shift_s, fall1 - 0.5 * reference_s, fall2 - 0.5 * reference_s, fall2 + tail_s));
        const Edges edges = read_edges(bench, folder);
        const Launch out = find_launch(edges, *std::min_element(edges.ref_fall.begin(), edges.ref_fall.end(),
                                                                [&](double a, double b) {
                                                                    return std::abs(a - fall1) < std::abs(b - fall1);
                                                                }),
                                       name);
        const Launch back = find_launch(edges, *std::min_element(edges.ref_fall.begin(), edges.ref_fall.end(),
                                                                 [&](double a, double b) {
                                                                     return std::abs(a - fall2) < std::abs(b - fall2);
                                                                 }),
                                        name);
        if (edges.fb.size() < 2 || edges.fb.back() < back.mean_s)
            throw MeasureError(name + ": the feedback stops before the step back");

        const auto result = check_ratio_steps(edges.clk, edges.fb, grid.check_from_s, {out.mean_s, back.mean_s}, {8, 7});
        wrong_cycles += result.wrong_cycles;
        missing_steps += result.missing_steps;
        steps += 2;

        const Launch* launches[] = {&out, &back};
        double offsets[2];
        for (int j = 0; j < 2; ++j) {
            const Launch& launch = *launches[j];
            for (double t : launch.bits_s) {
                fb_distance = std::min(fb_distance, std::abs(offset_to_nearest(edges.fb, t)));
                load_distance = std::min(load_distance, std::abs(offset_to_nearest(edges.load, t)));
            }
            worst_skew = std::max(worst_skew, launch.skew_s);
            offsets[j] = offset_to_nearest(edges.load, launch.mean_s);
            const double start = preceding_edge(edges.fb, launch.mean_s);
            const auto next = std::upper_bound(edges.fb.begin(), edges.fb.end(), launch.mean_s);
            if (next == edges.fb.end()) throw MeasureError(name + ": no feedback edge after a step");
            phases.push_back((launch.mean_s - start) / (*next - start));
        }
        char aim[64] = "no step aimed";
        if (plan.targeted_step >= 0)
            std::snprintf(aim, sizeof aim, "step %d aimed at %+.0f ps", plan.targeted_step + 1, plan.target_s * 1e12);
        std::printf("%s: shift %.3f ns, %s; to 8 at %+.0f ps from a load edge, %.1f %% into its cycle (skew %.0f ps), "
                    "back to 7 at %+.0f ps, %.1f %% (skew %.0f ps); %d wrong cycles, %d steps missing\n",
                    name.c_str(), plan.shift_s * 1e9, aim,
                    offsets[0] * 1e12, 100 * phases[phases.size() - 2], out.skew_s * 1e12, offsets[1] * 1e12,
                    100 * phases.back(), back.skew_s * 1e12,
                    result.wrong_cycles, result.missing_steps);
        return edges;
    };

    // steps out first; the first one also gives the load edge inside an 8-cycle for the steps back
    int index = 0;
    for (double target : target_offsets_s) {
        char name[32];
        std::snprintf(name, sizeof name, "out%02d", ++index);
        const Edges edges = run_plan(plan_out(target), name);
        if (grid.load_in_eight_s > 0) continue;
        const double fall2 = grid.first_fall_s + plan_out(target).shift_s + hold_s;
        const auto ref = std::min_element(edges.ref_fall.begin(), edges.ref_fall.end(), [&](double a, double b) {
            return std::abs(a - fall2) < std::abs(b - fall2);
        });
        grid.back_delay_s = find_launch(edges, *ref, name).mean_s - *ref;
        for (std::size_t k = 0; k + 1 < edges.fb.size(); ++k) {
            int count = 0;
            for (double edge : edges.clk) count += edge > edges.fb[k] && edge <= edges.fb[k + 1];
            const auto load = std::upper_bound(edges.load.begin(), edges.load.end(), edges.fb[k]);
            if (count == 8 && load != edges.load.end() && *load < edges.fb[k + 1]) {
                grid.load_in_eight_s = *load - edges.fb[k];
                break;
            }
        }
        if (grid.load_in_eight_s <= 0) throw MeasureError(std::string(name) + ": no 8-cycle with a load edge");
    }
    index = 0;
    for (double target : target_offsets_s) {
        char name[32];
        std::snprintf(name, sizeof name, "back%02d", ++index);
        run_plan(plan_back(target), name);
    }
    index = 0;
    for (double fraction : spread_fractions) {
        char name[32];
        std::snprintf(name, sizeof name, "spread%02d", ++index);
        run_plan(plan_spread(fraction), name);
    }

    std::sort(phases.begin(), phases.end());
    double widest_gap = phases.front() + 1.0 - phases.back();
    for (std::size_t k = 1; k < phases.size(); ++k) widest_gap = std::max(widest_gap, phases[k] - phases[k - 1]);

    print_figure("step_errors", wrong_cycles + missing_steps);
    print_figure("wrong_cycles", wrong_cycles);
    print_figure("missing_steps", missing_steps);
    print_figure("steps", steps);
    print_figure("phase_min_pct", 100 * phases.front());
    print_figure("phase_max_pct", 100 * phases.back());
    print_figure("phase_gap_max_pct", 100 * widest_gap);
    print_figure("fb_distance_min_ps", fb_distance * 1e12);
    print_figure("load_distance_min_ps", load_distance * 1e12);
    print_figure("skew_max_ps", worst_skew * 1e12);
    print_figure("cpu_s", bench.cpu_seconds());
    return 0;
}

}  // namespace lentick
