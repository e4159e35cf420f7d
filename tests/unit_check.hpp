#pragma once

#include "measure/measure.hpp"

#include <exception>
#include <iostream>
#include <string>

// pass and fail counts of one test program, with its closing line
namespace unit {

inline int passed = 0;
inline int failed = 0;

inline void record(bool ok, const std::string& name, const std::string& detail = "")
{
    if (ok) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
}

template <typename Action>
void check_throws(const std::string& name, const std::string& needle, Action action)
{
    try {
        action();
    } catch (const lentick::MeasureError& error) {
        const std::string message = error.what();
        record(message.find(needle) != std::string::npos, name,
               "message '" + message + "' lacks '" + needle + "'");
        return;
    } catch (const std::exception& error) {
        record(false, name, std::string("threw a non-MeasureError: ") + error.what());
        return;
    }
    record(false, name, "did not throw");
}

template <typename Group>
void run(const std::string& name, Group group)
{
    try {
        group();
    } catch (const std::exception& error) {
        record(false, name, std::string("unexpected exception: ") + error.what());
    }
}

// the cases folder, the program's one argument; without it a usage line and one failure are printed
inline bool cases_folder(int argc, char** argv, const char* program, std::string& folder)
{
    if (argc < 2) {
        std::cout << "usage: " << program << " <cases folder>\n";
        std::cout << "0 passed, 1 failed\n";
        return false;
    }
    folder = argv[1];
    return true;
}

inline int summary()
{
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

}  // namespace unit
