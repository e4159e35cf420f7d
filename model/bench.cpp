#include "model/bench.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>

#include "model/figures.hpp"
#include "model/logic.hpp"
#include "model/scenario.hpp"

namespace lentick::model {

namespace {

constexpr int preset_vmid = 2;
constexpr int search_probe_cycles = 32;
constexpr int count_window_cycles = 64;

struct Case {
    std::string name;
    bool pass;
    std::string reason;
};

std::string fixed(double value, int digits) {
    char text[32];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

// every run of the bench, kept for the gating case at the end
class Runs {
public:
    explicit Runs(const Parameters& parameters) : parameters_(parameters) {}

    LoopModel& fresh() {
        models_.push_back(std::make_unique<LoopModel>(parameters_));
        return *models_.back();
    }

    // a model locked at a ratio, from the given one if it is there, otherwise from a cold start
    LoopModel* locked_at(LoopModel* model, int tile_ratio, std::string* reason) {
        if (model && !model->history.empty() && in_lock(model->history.back(), tile_ratio)) return model;
        LoopModel& start = fresh();
        const Outcome outcome = cold_start(start, tile_ratio);
        if (!outcome.done) {
            *reason = "could not reach lock at the start: " + outcome.reason;
            return nullptr;
        }
        return &start;
    }

    std::vector<std::unique_ptr<LoopModel>>& models() { return models_; }

private:
    const Parameters& parameters_;
    std::vector<std::unique_ptr<LoopModel>> models_;
};

std::string faults(const LoopModel& model) {
    std::string text;
    if (model.analog.ratio_faults())
        text += "; " + std::to_string(model.analog.ratio_faults()) + " divider loads outside 6 to 12";
    return text;
}

Case finish(const std::string& name, const LoopModel& model, const Outcome& outcome, const std::string& since,
            const std::string& detail) {
    const std::string fault = faults(model);
    if (!outcome.done) return {name, false, outcome.reason + fault};
    if (!fault.empty()) return {name, false, fault.substr(2)};
    return {name, true, "settled " + fixed(outcome.settle_s * 1e6, 3) + " us after " + since + detail};
}

std::string band_and_code(const LoopModel& model) {
    return ", band " + std::to_string(model.outputs().band) + ", code " + std::to_string(model.outputs().icp);
}

// calibration that cannot succeed: cal_fail, the clock gated and vctrl parked at Vmid
Case unreachable(const std::string& name, const Parameters& parameters, Runs& runs, int tile_ratio) {
    LoopModel& model = runs.fresh();
    model.start_cold();
    model.write(1, tile_ratio);
    model.write(0, 1);
    const bool flagged = model.run_until([](const CycleRecord& record) { return record.outputs.cal_fail; },
                                         cold_start_cycle_limit);
    if (!flagged) {
        const bool locked = in_lock(model.history.back(), tile_ratio);
        return {name, false,
                std::string("no cal_fail within ") + std::to_string(cold_start_cycle_limit) + " cycles" +
                    (locked ? ", and the logic reports lock at a ratio that no band reaches" : "") + faults(model)};
    }
    model.run_cycles(100);
    const auto& last = model.history.back();
    const double vmid = parameters.ladder_v[1];
    std::string problems;
    if (!last.outputs.cal_fail) problems += "; cal_fail did not hold";
    if (last.outputs.out_en) problems += "; the tile clock runs";
    if (std::abs(last.vctrl_v - vmid) > 0.01)
        problems += "; vctrl " + fixed(last.vctrl_v, 3) + " V, not parked at Vmid";
    problems += faults(model);
    if (!problems.empty()) return {name, false, "cal_fail raised, but" + problems.substr(1)};
    return {name, true,
            "cal_fail after " + fixed((last.time_s - model.history.front().time_s) * 1e6, 2) +
                " us, clock gated, vctrl parked at " + fixed(last.vctrl_v, 3) + " V"};
}

// spans in which the logic held one band and one preset with the pump off, as counts are taken
struct Hold {
    int band, preset, cycles;
};

std::vector<Hold> holds(const LoopModel& model) {
    std::vector<Hold> spans;
    for (const auto& record : model.history) {
        const Outputs& out = record.outputs;
        if (!out.bias_en || out.pump_en || out.preset == 0) continue;
        if (!spans.empty() && spans.back().band == out.band && spans.back().preset == out.preset)
            ++spans.back().cycles;
        else
            spans.push_back({out.band, out.preset, 1});
    }
    return spans;
}

Case search_to_zero(Runs& runs) {
    const std::string name = "search ending in band 000 counts 000 at Vmid (cold start to N 12)";
    LoopModel& model = runs.fresh();
    const Outcome outcome = cold_start(model, 12);
    if (!outcome.done) return {name, false, outcome.reason};
    const auto spans = holds(model);

    // the last probe of the search is band 001 at Vmid, and band 000 is then held at Vmid for a whole count
    for (std::size_t i = spans.size(); i-- > 1;) {
        const Hold& probe = spans[i - 1];
        const Hold& hold = spans[i];
        if (hold.band != 0 || hold.preset != preset_vmid || probe.band != 1 || probe.preset != preset_vmid) continue;
        if (probe.cycles < search_probe_cycles)
            return {name, false, "the probe of 001 lasted only " + std::to_string(probe.cycles) + " cycles"};
        if (hold.cycles < count_window_cycles)
            return {name, false, "band 000 held at Vmid for only " + std::to_string(hold.cycles) +
                                     " cycles after the probe of 001"};
        return {name, true,
                "probe of 001 for " + std::to_string(probe.cycles) + " cycles, then 000 at Vmid for " +
                    std::to_string(hold.cycles) + " cycles; taken" + band_and_code(model)};
    }
    return {name, false, "band 000 was never held at Vmid right after a probe of 001, so the search did not end in "
                         "000 or never counted it"};
}

// a band's 64-cycle counts at Vmid and at its gain point as exact numbers, from its curve
struct ExactCounts {
    double mid, gain;
    int gain_preset;
};

ExactCounts exact_counts(const Parameters& parameters, int band) {
    const AnalogLoop loop(parameters);
    const BandCurve& curve = loop.band_curve(band);
    auto exact = [&](int preset) {
        return count_window_cycles * curve.frequency(parameters.ladder_v[preset - 1]) / 12.0 * reference_period_s;
    };
    const double mid = exact(preset_vmid);
    const int gain_preset = mid > gain_split_count ? 1 : 3;
    return {mid, exact(gain_preset), gain_preset};
}

// codes that counts within one of the exact values allow, for one band and ratio
std::set<int> allowed_codes(const Parameters& parameters, int band, int ratio, std::string* counts) {
    const auto [mid, gain, gain_preset] = exact_counts(parameters, band);
    (void)gain_preset;
    std::set<int> allowed;
    for (int m : {int(std::floor(mid)), int(std::ceil(mid))})
        for (int g : {int(std::floor(gain)), int(std::ceil(gain))})
            allowed.insert(trim_code(ratio, m, g));
    *counts = "band " + std::to_string(band) + " counts " + fixed(mid, 2) + " and " + fixed(gain, 2);
    return allowed;
}

// the same calibration with the feedback edges moved through a whole feedback period against the windows
Case count_phases(const Parameters& parameters, Runs& runs) {
    const std::string name = "count windows in both phases against the feedback edge (cold start to N 12)";
    std::string seen;
    for (int phase = 0; phase < 8; ++phase) {
        LoopModel& model = runs.fresh();
        model.analog.set_feedback_lead(12.0 * (phase + 0.5) / 8.0);
        const Outcome outcome = cold_start(model, 12);
        if (!outcome.done) return {name, false, "phase " + std::to_string(phase) + "/8: " + outcome.reason};
        const int band = model.outputs().band, code = model.outputs().icp;
        seen += " " + std::to_string(band) + "/" + std::to_string(code);
        std::string counts;
        if (!allowed_codes(parameters, band, 12, &counts).count(code))
            return {name, false, "phase " + std::to_string(phase) + "/8: code " + std::to_string(code) +
                                     " lies outside the codes of counts within one of the exact ones (" + counts +
                                     ")"};
    }
    return {name, true, "eight phases, every code from counts within one of the exact ones (band/code:" + seen + ")"};
}

Case lock_loss(Runs& runs) {
    const std::string name = "loss of lock and recovery (N 9, vctrl kicked 0.25 V up)";
    std::string reason;
    LoopModel* model = runs.locked_at(nullptr, 9, &reason);
    if (!model) return {name, false, reason};
    const FilterState state = model->analog.filter_state();
    model->analog.set_state({state.vctrl + 0.25, state.inner + 0.25});
    const double kicked = model->time();
    if (!model->run_until([](const CycleRecord& record) { return !record.outputs.locked; }, 400))
        return {name, false, "locked stayed high for 400 cycles after the kick"};
    const double lost = model->time();
    const Outcome outcome = [&] {
        const std::size_t first = model->history.size();
        Outcome result;
        if (!model->run_until([](const CycleRecord& record) { return in_lock(record, 9); }, change_cycle_limit)) {
            result.reason = "no lock within " + std::to_string(change_cycle_limit) + " cycles after the loss";
            return result;
        }
        model->run_cycles(50);
        return settle_time(*model, first, kicked, 9);
    }();
    return finish(name, *model, outcome, "the kick",
                  ", loss reported " + fixed((lost - kicked) * 1e9, 0) + " ns after the kick" + band_and_code(*model));
}

Case refused_write(Runs& runs) {
    const std::string name = "invalid ratio writes are refused without loss of lock (N 8; 13, 5, 0x18)";
    std::string reason;
    LoopModel* model = runs.locked_at(nullptr, 8, &reason);
    if (!model) return {name, false, reason};
    for (int value : {13, 5, 0x18}) {
        model->write(1, value);
        const std::size_t first = model->history.size();
        model->run_cycles(300);
        const int target = model->read(1);
        if (!model->outputs().refused)
            return {name, false, "write of " + std::to_string(value) + " not reported as refused"};
        if (target != 8) return {name, false, "write of " + std::to_string(value) + " changed the target to " +
                                                  std::to_string(target)};
        for (std::size_t cycle = first; cycle < model->history.size(); ++cycle)
            if (!in_lock(model->history[cycle], 8))
                return {name, false, "lock lost after the write of " + std::to_string(value)};
    }
    model->write(1, 8);
    model->run_cycles(20);
    if (model->outputs().refused) return {name, false, "refused stayed set after a legal write"};
    if (!in_lock(model->history.back(), 8)) return {name, false, "lock lost after the legal write"};
    return {name, true, "three writes refused, target and lock kept, refused cleared by a legal write" + faults(*model)};
}

// predicted lock vctrl of a ratio on the straight line through a band's two counts
double predicted_vctrl(const Parameters& parameters, const BandCounts& counts, int tile_ratio) {
    const double vmid = parameters.ladder_v[1];
    const double vgain = parameters.ladder_v[counts.mid > gain_split_count ? 0 : 2];
    return vmid + (32.0 * tile_ratio / 3.0 - counts.mid) * (vgain - vmid) / (counts.gain - counts.mid);
}

// The logic's band and code after a cold start against the C++ rule on the table that the logic holds, whose
// counts must lie within one of the exact ones, at every ratio.
Case same_choice(const std::string& case_name, const Parameters& parameters, Runs& runs) {
    const std::string name = "logic and C++ rule take the same band and code (" + case_name + ", N 6 to 12)";
    std::string detail, problems;
    for (int ratio = 6; ratio <= 12; ++ratio) {
        LoopModel& model = runs.fresh();
        const Outcome outcome = cold_start(model, ratio);
        const std::string at = "N " + std::to_string(ratio);
        if (!outcome.done) {
            problems += "; " + outcome.reason;
            continue;
        }
        const BandTable table = model.band_table();
        for (int band = 0; band < band_codes; ++band) {
            const ExactCounts exact = exact_counts(parameters, band);
            if (std::abs(table[band].mid - exact.mid) >= 1.0 || std::abs(table[band].gain - exact.gain) >= 1.0)
                problems += "; " + at + ": the logic's table holds " + std::to_string(table[band].mid) + " and " +
                            std::to_string(table[band].gain) + " for band " + std::to_string(band) + " against " +
                            fixed(exact.mid, 2) + " and " + fixed(exact.gain, 2) + " from its curve";
        }
        const int band = centred_band(table, ratio);
        const int code = band < 0 ? 0 : trim_code_of_counts(ratio, std::abs(table[band].mid - table[band].gain));
        const Outputs out = model.outputs();
        if (band != out.band || code != out.icp)
            problems += "; " + at + ": the logic takes band " + std::to_string(out.band) + " code " +
                        std::to_string(out.icp) + ", the rule band " + std::to_string(band) + " code " +
                        std::to_string(code);
        if (band >= 0)
            detail += (detail.empty() ? "" : ", ") + at + " band " + std::to_string(band) + " code " +
                      std::to_string(code) + " at " + fixed(predicted_vctrl(parameters, table[band], ratio), 3) + " V";
    }
    if (!problems.empty()) return {name, false, problems.substr(2)};
    return {name, true, detail + " (predicted vctrl)"};
}

// The old rule kept the slowest band that reaches the target at Vmid, which put every lock point between the
// guard's lower edge and Vmid. On the tt case N 10 and N 12 each have a band whose lock point lies nearer Vmid.
Case centred_lock(const Parameters& parameters, Runs& runs) {
    const std::string name = "cold starts to N 10 and 12 lock in the accepted band whose lock point lies nearest Vmid";
    const double vmid = parameters.ladder_v[1];
    const AnalogLoop loop(parameters);
    std::string detail, problems;
    for (int ratio : {10, 12}) {
        const std::string at = "N " + std::to_string(ratio);

        // bands that the guard accepts on every count next to their exact ones, and their lock points
        int expected = -1;
        double expected_v = 0.0;
        std::string accepted;
        for (int band = 0; band < band_codes; ++band) {
            const ExactCounts exact = exact_counts(parameters, band);
            bool every = true;
            for (int m : {int(std::floor(exact.mid)), int(std::ceil(exact.mid))})
                for (int g : {int(std::floor(exact.gain)), int(std::ceil(exact.gain))})
                    every = every && m != g && guard_accepts(m, g, ratio);
            if (!every) continue;
            const double lock_v = loop.band_curve(band).vctrl_for(2.0 * ratio / reference_period_s);
            accepted += " " + std::to_string(band) + " at " + fixed(lock_v, 3) + " V";
            if (expected < 0 || std::abs(lock_v - vmid) < std::abs(expected_v - vmid)) {
                expected = band;
                expected_v = lock_v;
            }
        }
        if (expected < 0) {
            problems += "; " + at + ": no band is accepted on every count reading";
            continue;
        }

        LoopModel& model = runs.fresh();
        const Outcome outcome = cold_start(model, ratio);
        if (!outcome.done) {
            problems += "; " + outcome.reason;
            continue;
        }
        const double locked_v = model.history.back().vctrl_v;
        if (model.outputs().band != expected)
            problems += "; " + at + ": locked in band " + std::to_string(model.outputs().band) + " at " +
                        fixed(locked_v, 3) + " V, not band " + std::to_string(expected) + " at " + fixed(expected_v, 3) +
                        " V (accepted:" + accepted + ")";
        detail += (detail.empty() ? "" : "; ") + at + ": band " + std::to_string(model.outputs().band) + " at " +
                  fixed(locked_v, 3) + " V (accepted:" + accepted + ")";
    }
    if (!problems.empty()) return {name, false, problems.substr(2)};
    return {name, true, detail};
}

// A tile calibrated on one temperature's case while its bands move to the other's over 200 us of loop time, locked
// at N, then steps to 12, down to 6 and back to 12 one ratio at a time on the stale table. A preset after
// calibration is a search, which only a loss of lock or a failed step or hop starts. The window is judged on the
// filter's capacitor, because a step's pump pulses put up to Icp R (about 0.45 V) on vctrl for a few ns a cycle.
constexpr double drift_span_s = 200e-6;
constexpr int drift_ratios[] = {6, 9, 12};

Case temperature(const std::string& name, const Parameters& calibrated, const Parameters& running, Runs& runs) {
    const double window_low = calibrated.ladder_v[0], window_high = calibrated.ladder_v[2];
    std::string detail, problems;
    for (int start : drift_ratios) {
        const std::string at = "N " + std::to_string(start);
        LoopModel& model = runs.fresh();
        const Outcome outcome = cold_start(model, start);
        if (!outcome.done) {
            problems += "; " + at + ": " + outcome.reason;
            continue;
        }
        const std::size_t first = model.history.size() - 1;
        model.analog.morph_bands(running, model.time(), drift_span_s);
        const int drift_cycles = int(std::ceil(drift_span_s / reference_period_s));
        std::string failure;
        if (model.run_until([&](const CycleRecord& record) { return !in_lock(record, start); }, drift_cycles))
            failure = "lock lost " + fixed((model.time() - model.history[first].time_s) * 1e6, 2) +
                      " us into the drift";

        // one ratio at a time
        std::vector<int> path;
        for (int ratio = start + 1; ratio <= 12; ++ratio) path.push_back(ratio);
        for (int ratio = 11; ratio >= 6; --ratio) path.push_back(ratio);
        for (int ratio = 7; ratio <= 12; ++ratio) path.push_back(ratio);
        const std::size_t stepping = model.history.size();
        int steps = 0;
        for (int ratio : path) {
            if (!failure.empty()) break;
            const Outcome change = change_ratio(model, ratio);
            if (!change.done) failure = change.reason;
            ++steps;
        }

        int hops = 0;
        double low = model.history[first].held_v, high = low;
        double node_low = model.history[first].vctrl_v, node_high = node_low;
        std::size_t lowest = first, highest = first;
        for (std::size_t cycle = first; cycle < model.history.size(); ++cycle) {
            const CycleRecord& record = model.history[cycle];
            if (record.held_v < low) {
                low = record.held_v;
                lowest = cycle;
            }
            if (record.held_v > high) {
                high = record.held_v;
                highest = cycle;
            }
            node_low = std::min(node_low, record.vctrl_v);
            node_high = std::max(node_high, record.vctrl_v);
            if (record.outputs.preset != 0 && failure.empty())
                failure = "a search after calibration at " + fixed((record.time_s - model.history[first].time_s) * 1e6, 2) +
                          " us, so lock was lost or a step or hop failed";
            if (cycle > stepping && record.outputs.band != model.history[cycle - 1].outputs.band) ++hops;
        }
        auto where = [&](std::size_t cycle) {
            const Outputs& out = model.history[cycle].outputs;
            return " in band " + std::to_string(out.band) + " at N " + std::to_string(out.ratio) +
                   (out.out_en ? "" : " with the clock gated");
        };
        if (low < window_low)
            failure += std::string(failure.empty() ? "" : ", and ") + "vctrl on C1 falls to " + fixed(low, 3) + " V" +
                       where(lowest) + ", below " + fixed(window_low, 3) + " V";
        if (high > window_high)
            failure += std::string(failure.empty() ? "" : ", and ") + "vctrl on C1 rises to " + fixed(high, 3) + " V" +
                       where(highest) + ", above " + fixed(window_high, 3) + " V";
        failure += faults(model);
        const std::string summary = at + ": band " + std::to_string(model.history[first].outputs.band) + " at " +
                                    fixed(model.history[first].vctrl_v, 3) + " V, " + std::to_string(steps) +
                                    " steps, " + std::to_string(hops) + " gated hops, vctrl on C1 " + fixed(low, 3) +
                                    " to " + fixed(high, 3) + " V (at the reference edges " + fixed(node_low, 3) +
                                    " to " + fixed(node_high, 3) + " V), " +
                                    std::to_string(model.analog.excursions().size()) + " divider excursions";
        if (!failure.empty()) problems += "; " + summary + ": " + (failure.rfind("; ", 0) == 0 ? failure.substr(2) : failure);
        detail += (detail.empty() ? "" : "; ") + summary;
    }
    if (!problems.empty()) return {name, false, problems.substr(2)};
    return {name, true, detail};
}

}  // namespace

int logic_bench(const std::string& cases_folder, const std::string& run_folder) {
    const Parameters typical = read_parameters(cases_folder + "/tt.params");
    const Parameters slow_bands = read_parameters(cases_folder + "/tt_slow_bands.params");
    const Parameters fast_bands = read_parameters(cases_folder + "/tt_fast_bands.params");
    const Parameters cold = read_parameters(cases_folder + "/tt_cold.params");
    const Parameters hot = read_parameters(cases_folder + "/tt_hot.params");
    std::vector<Case> cases;
    auto report = [&](const Case& result) {
        cases.push_back(result);
        std::printf("%s %s: %s\n", result.pass ? "PASS" : "FAIL", result.name.c_str(), result.reason.c_str());
        std::fflush(stdout);
    };

    Runs runs(typical);

    // cold start to every ratio
    for (int ratio = 6; ratio <= 12; ++ratio) {
        LoopModel& model = runs.fresh();
        const Outcome outcome = cold_start(model, ratio);
        report(finish("cold start to N " + std::to_string(ratio), model, outcome, "the writes", band_and_code(model)));
    }

    // single steps up, then down, each from lock
    LoopModel* chain = nullptr;
    auto change = [&](int from, int to, const std::string& kind) {
        const std::string name = kind + " " + std::to_string(from) + " -> " + std::to_string(to);
        std::string reason;
        chain = runs.locked_at(chain, from, &reason);
        if (!chain) {
            report({name, false, reason});
            return;
        }
        const Outcome outcome = change_ratio(*chain, to);
        report(finish(name, *chain, outcome, "the write", band_and_code(*chain)));
    };
    for (int ratio = 6; ratio < 12; ++ratio) change(ratio, ratio + 1, "step");
    for (int ratio = 12; ratio > 6; --ratio) change(ratio, ratio - 1, "step");
    change(6, 12, "full range");
    change(12, 6, "full range");

    // targets that no band reaches
    Runs slow_runs(slow_bands), fast_runs(fast_bands);
    int flagged = 0;
    for (auto [name, parameters, runs_of_case, ratio] :
         {std::make_tuple("target above every band (N 12, bands slowed)", &slow_bands, &slow_runs, 12),
          std::make_tuple("target below every band (N 6, bands sped up)", &fast_bands, &fast_runs, 6)}) {
        const Case result = unreachable(name, *parameters, *runs_of_case, ratio);
        flagged += result.pass;
        report(result);
    }

    report(search_to_zero(runs));
    report(centred_lock(typical, runs));
    report(count_phases(typical, runs));
    report(lock_loss(runs));
    report(refused_write(runs));

    // the same choice in the logic and in the benches' C++ rule
    Runs cold_runs(cold), hot_runs(hot);
    report(same_choice("tt", typical, runs));
    report(same_choice("tt at -40 C", cold, cold_runs));
    report(same_choice("tt at 125 C", hot, hot_runs));

    // calibration at one temperature extreme, operation at the other; these two are judged by a row of their own,
    // so that a miss of theirs stays listed while the other cases still gate
    const std::size_t first_temperature_case = cases.size();
    report(temperature("calibrated at -40 C, bands moved to 125 C over 200 us, then steps 12 to 6 and back (N 6, 9, 12)",
                       cold, hot, cold_runs));
    report(temperature("calibrated at 125 C, bands moved to -40 C over 200 us, then steps 12 to 6 and back (N 6, 9, 12)",
                       hot, cold, hot_runs));
    const std::size_t temperature_cases_end = cases.size();

    // the tile clock never runs with a preset applied, over every run above
    std::string violations;
    int violation_count = 0, run_count = 0;
    for (auto* group : {&runs, &slow_runs, &fast_runs, &cold_runs, &hot_runs})
        for (const auto& model : group->models()) {
            ++run_count;
            for (const auto& violation : model->gate_violations) {
                if (++violation_count <= 3)
                    violations += (violations.empty() ? "" : ", ") + fixed(violation.time_s * 1e6, 3) +
                                  " us with preset " + std::to_string(violation.preset);
            }
        }
    report({"the tile clock is gated whenever a preset is applied (every run above)", violation_count == 0,
            violation_count == 0 ? std::to_string(run_count) + " runs, no cycle with out_en and a preset"
                                 : std::to_string(violation_count) + " times, first at " + violations});

    // the case list in the run folder
    int failures = 0, temperature_failures = 0;
    std::ofstream list(run_folder + "/logic_cases.txt");
    if (!list) throw std::runtime_error(run_folder + "/logic_cases.txt: cannot write");
    for (std::size_t index = 0; index < cases.size(); ++index) {
        const Case& result = cases[index];
        const bool temperature_case = index >= first_temperature_case && index < temperature_cases_end;
        (temperature_case ? temperature_failures : failures) += !result.pass;
        list << (result.pass ? "pass" : "fail") << "  " << result.name << ": " << result.reason << "\n";
    }
    list.close();
    if (!list) throw std::runtime_error(run_folder + "/logic_cases.txt: write failed");
    std::printf("failures = %d\n", failures);
    std::printf("temperature_failures = %d\n", temperature_failures);
    std::printf("unreachable_flagged = %d\n", flagged);
    return 0;
}

}  // namespace lentick::model
