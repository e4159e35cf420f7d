#include "model/parameters.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <map>
#include <sstream>

namespace lentick::model {

namespace {

struct Record {
    int line;
    std::vector<std::string> fields;
};

// field count after the key; the repeating rows carry their line for later checks
const std::map<std::string, int> field_counts = {
    {"corner", 1},           {"vdd_v", 1},          {"ladder_v", 3},          {"filter_r_ohm", 1},
    {"filter_c1_f", 1},      {"vctrl_c_f", 1},      {"regulator_pole_hz", 1}, {"pfd_reset_s", 1},
    {"divider_latency_s", 1}, {"cml_range_hz", 2},  {"preset_settle_s", 1},   {"detector_threshold_s", 1},
    {"band", 4},             {"pump", 4},
};

class Reader {
public:
    explicit Reader(std::string name) : name_(std::move(name)) {}

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw ParameterError(name_ + ":" + std::to_string(line) + ": " + message);
    }

    double number(const Record& record, std::size_t index) const {
        const std::string& text = record.fields[index];
        double value = 0.0;
        const char* first = text.data();
        const char* last = first + text.size();
        const auto [end, error] = std::from_chars(first, last, value);
        if (error != std::errc() || end != last || !std::isfinite(value))
            fail(record.line, "'" + record.fields[0] + "' field " + std::to_string(index) + " is not a number: '" +
                                  text + "'");
        return value;
    }

    int integer(const Record& record, std::size_t index, int low, int high) const {
        const double value = number(record, index);
        if (value != std::floor(value) || value < low || value > high)
            fail(record.line, "'" + record.fields[0] + "' field " + std::to_string(index) + " must be an integer " +
                                  std::to_string(low) + " to " + std::to_string(high));
        return int(value);
    }

    double positive(const Record& record, std::size_t index) const {
        const double value = number(record, index);
        if (!(value > 0.0)) fail(record.line, "'" + record.fields[0] + "' must be positive");
        return value;
    }

private:
    std::string name_;
};

std::string format(double value) {
    std::ostringstream text;
    text << std::setprecision(10) << value;
    return text.str();
}

}  // namespace

Parameters parse_parameters(std::istream& input, const std::string& name) {
    const Reader reader(name);
    std::map<std::string, Record> scalars;
    std::vector<Record> band_rows, pump_rows;

    // records
    std::string text;
    int line = 0;
    while (std::getline(input, text)) {
        ++line;
        if (const auto hash = text.find('#'); hash != std::string::npos) text.erase(hash);
        std::istringstream words(text);
        Record record{line, {}};
        for (std::string word; words >> word;) record.fields.push_back(word);
        if (record.fields.empty()) continue;

        const std::string& key = record.fields[0];
        const auto known = field_counts.find(key);
        if (known == field_counts.end()) reader.fail(line, "unknown key '" + key + "'");
        if (int(record.fields.size()) - 1 != known->second)
            reader.fail(line, "'" + key + "' needs " + std::to_string(known->second) + " fields, found " +
                                  std::to_string(record.fields.size() - 1));
        if (key == "band")
            band_rows.push_back(record);
        else if (key == "pump")
            pump_rows.push_back(record);
        else if (!scalars.emplace(key, record).second)
            reader.fail(line, "'" + key + "' appears twice (first on line " + std::to_string(scalars[key].line) + ")");
    }
    if (input.bad()) reader.fail(line, "read error");

    for (const auto& [key, count] : field_counts) {
        (void)count;
        if (key != "band" && key != "pump" && !scalars.count(key))
            reader.fail(line, "missing key '" + key + "' (end of file)");
    }
    if (band_rows.empty()) reader.fail(line, "no 'band' rows (end of file)");
    if (pump_rows.empty()) reader.fail(line, "no 'pump' rows (end of file)");

    // scalars
    Parameters parameters;
    parameters.corner = scalars["corner"].fields[1];
    parameters.vdd_v = reader.positive(scalars["vdd_v"], 1);
    const Record& ladder = scalars["ladder_v"];
    for (int tap = 0; tap < 3; ++tap) parameters.ladder_v[tap] = reader.positive(ladder, tap + 1);
    if (!(parameters.ladder_v[0] < parameters.ladder_v[1] && parameters.ladder_v[1] < parameters.ladder_v[2]))
        reader.fail(ladder.line, "'ladder_v' must rise from Vlo to Vmid to Vhi");
    parameters.filter_r_ohm = reader.positive(scalars["filter_r_ohm"], 1);
    parameters.filter_c1_f = reader.positive(scalars["filter_c1_f"], 1);
    parameters.vctrl_c_f = reader.positive(scalars["vctrl_c_f"], 1);
    parameters.regulator_pole_hz = reader.positive(scalars["regulator_pole_hz"], 1);
    parameters.pfd_reset_s = reader.positive(scalars["pfd_reset_s"], 1);
    parameters.divider_latency_s = reader.number(scalars["divider_latency_s"], 1);
    if (parameters.divider_latency_s < 0.0)
        reader.fail(scalars["divider_latency_s"].line, "'divider_latency_s' must not be negative");
    const Record& cml = scalars["cml_range_hz"];
    parameters.cml_low_hz = reader.positive(cml, 1);
    parameters.cml_high_hz = reader.positive(cml, 2);
    if (!(parameters.cml_low_hz < parameters.cml_high_hz))
        reader.fail(cml.line, "'cml_range_hz' must give the lowest frequency first");
    parameters.preset_settle_s = reader.positive(scalars["preset_settle_s"], 1);
    parameters.detector_threshold_s = reader.positive(scalars["detector_threshold_s"], 1);

    // band rows: every band, rising in vctrl and frequency
    std::array<std::vector<std::pair<BandPoint, int>>, band_count> bands;
    for (const Record& row : band_rows) {
        const int band = reader.integer(row, 1, 0, band_count - 1);
        bands[band].push_back({{reader.positive(row, 2), reader.positive(row, 3), reader.number(row, 4)}, row.line});
        if (bands[band].back().first.current_a < 0.0) reader.fail(row.line, "'band' current must not be negative");
    }
    for (int band = 0; band < band_count; ++band) {
        auto& rows = bands[band];
        if (rows.size() < 2) reader.fail(line, "band " + std::to_string(band) + " needs at least two rows (end of file)");
        std::stable_sort(rows.begin(), rows.end(),
                         [](const auto& a, const auto& b) { return a.first.vctrl_v < b.first.vctrl_v; });
        for (std::size_t i = 1; i < rows.size(); ++i) {
            if (rows[i].first.vctrl_v == rows[i - 1].first.vctrl_v)
                reader.fail(rows[i].second, "band " + std::to_string(band) + " repeats vctrl " +
                                                format(rows[i].first.vctrl_v) + " V");
            if (!(rows[i].first.frequency_hz > rows[i - 1].first.frequency_hz))
                reader.fail(rows[i].second, "band " + std::to_string(band) + " does not rise in frequency with vctrl");
        }
        for (const auto& row : rows) parameters.bands[band].push_back(row.first);
    }

    // pump rows
    std::vector<std::pair<PumpPoint, int>> pump;
    for (const Record& row : pump_rows) {
        PumpPoint point{reader.integer(row, 1, 0, 31), reader.positive(row, 2), reader.number(row, 3),
                        reader.number(row, 4)};
        if (point.up_a < 0.0 || point.down_a < 0.0) reader.fail(row.line, "'pump' currents must not be negative");
        pump.push_back({point, row.line});
    }
    std::stable_sort(pump.begin(), pump.end(), [](const auto& a, const auto& b) {
        return a.first.code != b.first.code ? a.first.code < b.first.code : a.first.vctrl_v < b.first.vctrl_v;
    });
    for (std::size_t i = 1; i < pump.size(); ++i)
        if (pump[i].first.code == pump[i - 1].first.code && pump[i].first.vctrl_v == pump[i - 1].first.vctrl_v)
            reader.fail(pump[i].second, "pump code " + std::to_string(pump[i].first.code) + " repeats vctrl " +
                                            format(pump[i].first.vctrl_v) + " V");
    for (const auto& row : pump) parameters.pump.push_back(row.first);
    return parameters;
}

Parameters read_parameters(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw ParameterError(path + ": cannot open");
    return parse_parameters(input, path);
}

void write_parameters(std::ostream& output, const Parameters& parameters, const std::vector<std::string>& comments) {
    for (const auto& comment : comments) output << "# " << comment << "\n";
    output << "corner " << parameters.corner << "\n";
    output << "vdd_v " << format(parameters.vdd_v) << "\n";
    output << "ladder_v " << format(parameters.ladder_v[0]) << " " << format(parameters.ladder_v[1]) << " "
           << format(parameters.ladder_v[2]) << "\n";
    output << "filter_r_ohm " << format(parameters.filter_r_ohm) << "\n";
    output << "filter_c1_f " << format(parameters.filter_c1_f) << "\n";
    output << "vctrl_c_f " << format(parameters.vctrl_c_f) << "\n";
    output << "regulator_pole_hz " << format(parameters.regulator_pole_hz) << "\n";
    output << "pfd_reset_s " << format(parameters.pfd_reset_s) << "\n";
    output << "divider_latency_s " << format(parameters.divider_latency_s) << "\n";
    output << "cml_range_hz " << format(parameters.cml_low_hz) << " " << format(parameters.cml_high_hz) << "\n";
    output << "preset_settle_s " << format(parameters.preset_settle_s) << "\n";
    output << "detector_threshold_s " << format(parameters.detector_threshold_s) << "\n";
    for (int band = 0; band < band_count; ++band)
        for (const auto& point : parameters.bands[band])
            output << "band " << band << " " << format(point.vctrl_v) << " " << format(point.frequency_hz) << " "
                   << format(point.current_a) << "\n";
    for (const auto& point : parameters.pump)
        output << "pump " << point.code << " " << format(point.vctrl_v) << " " << format(point.up_a) << " "
               << format(point.down_a) << "\n";
}

}  // namespace lentick::model
