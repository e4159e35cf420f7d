#pragma once

#include <string>
#include <vector>

namespace lentick {

// a kit device or other leaf instance of a flattened subcircuit
// path joins the instance names with dots as ngspice does (xmaster.xmc1), and an internal net of instance x1
// is named x1_n, as Magic names it in an extracted netlist
struct Device {
    std::string path;
    std::string model;
    std::vector<std::string> nets;
};

// the leaf instances of subcircuit `cell` in SPICE text, with every subcircuit the text defines expanded;
// names are lower case
std::vector<Device> flatten(const std::string& text, const std::string& cell);

// the devices that the locking-range deck probes, as paths inside cml_div2
struct DividerProbes {
    std::string injection_device;  // master's track injection device
    std::string load_resistor;     // master's load on its positive output (ip at the top level)
};

DividerProbes divider_probes(const std::vector<Device>& devices);

}  // namespace lentick
