#include "locking_range/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "measure/measure.hpp"

namespace lentick {

namespace {

constexpr int deepest_nesting = 32;

struct Subckt {
    std::vector<std::string> ports;
    std::vector<Device> instances;  // nets as the definition names them
};

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

// whitespace splits tokens except inside braces, so that w={a * b} stays whole
std::vector<std::string> tokens(const std::string& line) {
    std::vector<std::string> result;
    std::string token;
    int depth = 0;
    for (char c : line) {
        if (c == '{') ++depth;
        if (c == '}' && depth > 0) --depth;
        if (depth == 0 && std::isspace(static_cast<unsigned char>(c))) {
            if (!token.empty()) result.push_back(token);
            token.clear();
        } else {
            token += c;
        }
    }
    if (!token.empty()) result.push_back(token);
    return result;
}

std::string strip_comment(const std::string& line) {
    std::size_t end = line.find(';');
    for (std::size_t at = line.find('$'); at != std::string::npos; at = line.find('$', at + 1))
        if (at > 0 && std::isspace(static_cast<unsigned char>(line[at - 1]))) {
            end = std::min(end, at);
            break;
        }
    return end == std::string::npos ? line : line.substr(0, end);
}

// comment lines may sit between a line and its continuations, as ngspice allows
std::vector<std::string> logical_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        const std::size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '*') continue;
        line = strip_comment(line.substr(first));
        if (line.find_first_not_of(" \t") == std::string::npos) continue;
        if (line[0] == '+') {
            if (lines.empty()) throw MeasureError("netlist begins with a continuation line");
            lines.back() += " " + line.substr(1);
        } else {
            lines.push_back(line);
        }
    }
    for (std::string& logical : lines)
        logical = lower(std::regex_replace(logical, std::regex(R"(\s*=\s*)"), "="));
    return lines;
}

bool is_parameter(const std::string& token) {
    return token.find('=') != std::string::npos || token == "params:";
}

struct Library {
    std::map<std::string, Subckt> subckts;
    std::set<std::string> globals = {"0"};
};

// only x lines are kept, because every kit device is a subcircuit
Library read_library(const std::string& text) {
    Library library;
    Subckt* open = nullptr;
    std::string open_name;
    for (const std::string& line : logical_lines(text)) {
        const std::vector<std::string> words = tokens(line);
        const std::string& keyword = words[0];
        if (keyword == ".subckt") {
            if (open) throw MeasureError(".subckt inside .subckt " + open_name + " is not supported");
            if (words.size() < 2) throw MeasureError(".subckt without a name");
            open_name = words[1];
            if (library.subckts.count(open_name)) throw MeasureError(".subckt " + open_name + " is defined twice");
            open = &library.subckts[open_name];
            for (std::size_t i = 2; i < words.size() && !is_parameter(words[i]); ++i) open->ports.push_back(words[i]);
        } else if (keyword == ".ends") {
            if (!open) throw MeasureError(".ends without .subckt");
            open = nullptr;
        } else if (keyword == ".global") {
            library.globals.insert(words.begin() + 1, words.end());
        } else if (open && keyword[0] == 'x') {
            std::size_t end = 1;
            while (end < words.size() && !is_parameter(words[end])) ++end;
            if (end < 3) throw MeasureError("instance " + keyword + " in " + open_name + " has no nets or no model");
            open->instances.push_back(
                {keyword, words[end - 1], std::vector<std::string>(words.begin() + 1, words.begin() + end - 1)});
        }
    }
    if (open) throw MeasureError(".subckt " + open_name + " has no .ends");
    return library;
}

void expand(const Library& library, const Subckt& cell, const std::map<std::string, std::string>& binding,
            const std::string& path, int depth, std::vector<Device>& devices) {
    if (depth > deepest_nesting) throw MeasureError("subcircuits nest deeper than expected at " + path);
    std::string prefix = path;
    std::replace(prefix.begin(), prefix.end(), '.', '_');

    for (const Device& instance : cell.instances) {
        Device device = instance;
        if (!path.empty()) device.path = path + "." + instance.path;
        for (std::string& net : device.nets) {
            const auto bound = binding.find(net);
            if (bound != binding.end()) net = bound->second;
            else if (!prefix.empty() && !library.globals.count(net)) net = prefix + "_" + net;
        }

        const auto child = library.subckts.find(device.model);
        if (child == library.subckts.end()) {
            devices.push_back(device);
            continue;
        }
        if (child->second.ports.size() != device.nets.size())
            throw MeasureError(device.path + " connects " + std::to_string(device.nets.size()) + " nets to " +
                               device.model + ", which has " + std::to_string(child->second.ports.size()) +
                               " ports");
        std::map<std::string, std::string> child_binding;
        for (std::size_t i = 0; i < device.nets.size(); ++i) child_binding[child->second.ports[i]] = device.nets[i];
        expand(library, child->second, child_binding, device.path, depth + 1, devices);
    }
}

std::string paths(const std::vector<const Device*>& devices) {
    std::string list;
    for (const Device* device : devices) list += (list.empty() ? "" : ", ") + device->path;
    return list;
}

}  // namespace

std::vector<Device> flatten(const std::string& text, const std::string& cell) {
    const Library library = read_library(text);
    const auto found = library.subckts.find(lower(cell));
    if (found == library.subckts.end()) throw MeasureError("the netlist defines no .subckt " + cell);
    std::map<std::string, std::string> binding;
    for (const std::string& port : found->second.ports) binding[port] = port;
    std::vector<Device> devices;
    expand(library, found->second, binding, "", 0, devices);
    return devices;
}

DividerProbes divider_probes(const std::vector<Device>& devices) {
    // net names of cml_div2, which an extracted netlist keeps
    const std::string track = "gate", sense = "xmaster_sense", tail = "xmaster_tail";
    const std::string supply = "vdd", output = "ip";
    const std::string nfet = "sky130_fd_pr__nfet_01v8", load = "sky130_fd_pr__res_high_po";

    // Magic may name either side of the injection device its drain. ngspice's [id] of a BSIM4 device gives the
    // same channel current for both orders, so no sign is needed.
    std::vector<const Device*> injection, resistors;
    for (const Device& device : devices) {
        const auto& nets = device.nets;
        if (device.model == nfet && nets.size() == 4 && nets[1] == track &&
            ((nets[0] == sense && nets[2] == tail) || (nets[0] == tail && nets[2] == sense)))
            injection.push_back(&device);
        if (device.model == load && nets.size() == 3 &&
            ((nets[0] == supply && nets[1] == output) || (nets[0] == output && nets[1] == supply)))
            resistors.push_back(&device);
    }

    if (injection.size() != 1)
        throw MeasureError("cml_div2 holds " + std::to_string(injection.size()) + " " + nfet + " with its gate on " +
                           track + " between " + sense + " and " + tail + ", not exactly one" +
                           (injection.empty() ? "" : " (" + paths(injection) + ")"));
    if (resistors.size() != 1)
        throw MeasureError("cml_div2 holds " + std::to_string(resistors.size()) + " " + load + " between " + supply +
                           " and " + output + ", not exactly one" +
                           (resistors.empty() ? "" : " (" + paths(resistors) + ")"));
    return {injection[0]->path, resistors[0]->path};
}

}  // namespace lentick
