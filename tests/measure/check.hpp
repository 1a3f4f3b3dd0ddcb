#pragma once

#include "measure/table.hpp"

#include <cmath>
#include <exception>
#include <iostream>
#include <map>
#include <string>

namespace check {

inline int failures = 0;

inline void that(bool condition, const std::string& what)
{
    if (condition)
        return;
    ++failures;
    std::cerr << "FAIL " << what << '\n';
}

inline void near(double actual, double expected, double tolerance, const std::string& what)
{
    if (std::abs(actual - expected) <= tolerance)
        return;
    ++failures;
    std::cerr.precision(12);
    std::cerr << "FAIL " << what << ": " << actual << ", expected " << expected << " within " << tolerance << '\n';
}

template <class Action>
void fails(Action action, const std::string& what)
{
    try {
        action();
    } catch (const sokmeas::MeasureError&) {
        return;
    }
    that(false, what + " did not fail");
}

// Runs the case named on the command line; non-zero when a check fails or the name is unknown.
inline int run(int argc, char** argv, const std::map<std::string, void (*)()>& cases, const std::string& usage)
{
    if (argc != 2 || !cases.count(argv[1])) {
        std::cerr << "usage: " << usage << '\n';
        return 2;
    }
    try {
        cases.at(argv[1])();
    } catch (const std::exception& error) {
        std::cerr << "FAIL unexpected exception: " << error.what() << '\n';
        return 1;
    }
    if (failures > 0) {
        std::cerr << failures << " checks failed\n";
        return 1;
    }
    return 0;
}

}  // namespace check
