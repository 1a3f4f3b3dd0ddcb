#pragma once

#include "measure/figures.hpp"
#include "measure/table.hpp"

#include <functional>
#include <set>
#include <string>

namespace sokmeas {

struct LockRun {
    Signal ref;
    Signal fb;
    Signal up;
    Signal upb;
    Signal dn;
    Signal dnb;
    Signal current;  // pump output into the filter
    Signal vctrl;
};

struct LockSetup {
    double level;  // logic threshold, V
    double from;   // first REF edge taken, s
    double fref;
    double kvco;   // Hz/V
};

// Fewest reference cycles that a lock run must hold
constexpr int lock_cycles = 40;

Figures measure_lock(const LockRun& run, const LockSetup& setup);

const std::set<std::string>& lock_options();
Figures lock_command(const std::string& file, const std::function<std::string(const std::string&)>& option);

}  // namespace sokmeas
