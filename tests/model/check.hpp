#pragma once

#include "model/tables.hpp"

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

// the action must fail with a message that holds every given piece
template <class Action>
void fails(Action action, const std::string& what, std::initializer_list<std::string> pieces)
{
    try {
        action();
    } catch (const sokmodel::ModelError& error) {
        std::string message = error.what();
        for (const auto& piece : pieces)
            if (message.find(piece) == std::string::npos) {
                ++failures;
                std::cerr << "FAIL " << what << ": message \"" << message << "\" lacks \"" << piece << "\"\n";
            }
        return;
    }
    that(false, what + " did not fail");
}

inline std::string cases(const std::string& name)
{
    return std::string(SOKMODEL_CASES) + "/" + name;
}

}  // namespace check
