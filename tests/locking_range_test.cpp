#include "locking_range/netlist.hpp"
#include "measure/measure.hpp"
#include "unit_check.hpp"

#include <exception>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace lentick;
using unit::check_throws;
using unit::record;
using unit::run;

namespace {

std::string cases;

void check_equal(const std::string& got, const std::string& want, const std::string& name)
{
    record(got == want, name, "got '" + got + "', want '" + want + "'");
}

std::string case_text(const std::string& name)
{
    std::ifstream in(cases + "/" + name);
    if (!in)
        throw MeasureError("cannot read case " + name);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

const Device* find(const std::vector<Device>& devices, const std::string& path)
{
    for (const Device& device : devices)
        if (device.path == path)
            return &device;
    return nullptr;
}

std::string joined(const std::vector<std::string>& nets)
{
    std::string text;
    for (const std::string& net : nets)
        text += (text.empty() ? "" : " ") + net;
    return text;
}

// hierarchy, internal net names, continuation lines and comments
void test_flatten_schematic()
{
    const std::vector<Device> devices = flatten(case_text("schematic.spice"), "cml_div2");
    record(devices.size() == 17, "schematic device count", "got " + std::to_string(devices.size()));

    const Device* injection = find(devices, "xmaster.xmc1");
    record(injection != nullptr, "schematic xmaster.xmc1 present");
    if (injection) {
        check_equal(injection->model, "sky130_fd_pr__nfet_01v8", "schematic xmaster.xmc1 model");
        check_equal(joined(injection->nets), "xmaster_sense gate xmaster_tail vss", "schematic xmaster.xmc1 nets");
    }
    const Device* slave = find(devices, "xslave.xmc1");
    if (slave)
        check_equal(joined(slave->nets), "xslave_sense gateb xslave_tail vss", "schematic xslave.xmc1 nets");
    const Device* load = find(devices, "xmaster.xrp");
    if (load)
        check_equal(joined(load->nets), "vdd ip vss", "schematic xmaster.xrp nets");
    const Device* bias = find(devices, "xrb1");
    if (bias)
        check_equal(joined(bias->nets), "vcm gate vss", "schematic top-level nets");
}

void test_probes()
{
    const DividerProbes schematic = divider_probes(flatten(case_text("schematic.spice"), "cml_div2"));
    check_equal(schematic.injection_device, "xmaster.xmc1", "schematic injection device");
    check_equal(schematic.load_resistor, "xmaster.xrp", "schematic load resistor");

    // drain and source swapped on x56, terminals swapped on x30
    const DividerProbes extracted = divider_probes(flatten(case_text("extracted.spice"), "cml_div2"));
    check_equal(extracted.injection_device, "x56", "extracted injection device");
    check_equal(extracted.load_resistor, "x30", "extracted load resistor");
}

void test_probe_errors()
{
    check_throws("two fingers", "holds 2 sky130_fd_pr__nfet_01v8", [] {
        divider_probes(flatten(case_text("two_fingers.spice"), "cml_div2"));
    });
    check_throws("two fingers named", "x56, x57", [] {
        divider_probes(flatten(case_text("two_fingers.spice"), "cml_div2"));
    });
    check_throws("split load", "holds 0 sky130_fd_pr__res_high_po between vdd and ip", [] {
        divider_probes(flatten(case_text("split_load.spice"), "cml_div2"));
    });
    check_throws("other cell", "no .subckt cml_div2", [] {
        divider_probes(flatten(".subckt cml2cmos vdd vss inp inn out nbias\n.ends\n", "cml_div2"));
    });
}

void test_syntax()
{
    const std::vector<Device> devices = flatten(".SUBCKT Top a b\n"
                                                "* comment\n"
                                                "X1 a\n"
                                                "* between the line and its continuation\n"
                                                "+ b Leaf w = {2 * 3} ; trailing\n"
                                                "x2 a b leaf $ model name only\n"
                                                "r1 a b 1k\n"
                                                ".ends\n",
                                                "top");
    record(devices.size() == 2, "syntax device count", "got " + std::to_string(devices.size()));
    if (devices.size() == 2) {
        check_equal(devices[0].path, "x1", "syntax lower case");
        check_equal(devices[0].model, "leaf", "syntax continuation model");
        check_equal(joined(devices[0].nets), "a b", "syntax continuation nets");
        check_equal(devices[1].model, "leaf", "syntax inline comment");
    }

    check_throws("nested subckt", "inside .subckt", [] { flatten(".subckt a p\n.subckt b q\n.ends\n.ends\n", "a"); });
    check_throws("missing ends", "has no .ends", [] { flatten(".subckt a p\nx1 p leaf\n", "a"); });
    check_throws("defined twice", "defined twice", [] { flatten(".subckt a p\n.ends\n.subckt a p\n.ends\n", "a"); });
    check_throws("port count", "which has 2 ports", [] {
        flatten(".subckt inner p q\n.ends\n.subckt a p\nx1 p inner\n.ends\n", "a");
    });
    check_throws("self instance", "nest deeper", [] { flatten(".subckt a p\nx1 p a\n.ends\n", "a"); });
}

}  // namespace

int main(int argc, char** argv)
{
    if (!unit::cases_folder(argc, argv, "locking_range_test", cases))
        return 1;

    run("flatten schematic", test_flatten_schematic);
    run("probes", test_probes);
    run("probe errors", test_probe_errors);
    run("syntax", test_syntax);

    return unit::summary();
}
