#pragma once

#include "measure/table.hpp"

#include <cmath>
#include <iostream>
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

}  // namespace check
