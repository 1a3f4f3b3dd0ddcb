#pragma once

#include "model/tables.hpp"

#include <iosfwd>
#include <string>

namespace sokmodel {

struct ColdStart {
    bool locked;
    double lock_s;     // reset release to locked
    int code;
    double limit_s;
};

// With a trace path, VCTRL, VCP, the oscillator and the logic's outputs go there every 50 ns
ColdStart cold_start(const Corner& corner, const std::string& trace = "");

// Runs every case on FOLDER/tt, ss and ff; prints cases and failures, names each failure on err.
// Returns non-zero only when the bench cannot run.
int logic_bench(const std::string& folder, std::ostream& out, std::ostream& err);

}  // namespace sokmodel
