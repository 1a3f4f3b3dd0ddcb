#pragma once

#include "measure/figures.hpp"
#include "measure/quad.hpp"
#include "measure/table.hpp"

#include <string>
#include <vector>

namespace sokmeas {

struct Span {
    double from;  // EN rises
    double to;    // EN falls or the run ends
};

Figures measure_start(const Signal& tank, const std::vector<Lane>& lanes, double vdd, const std::vector<Span>& spans);

std::string start_text(const std::string& file, const std::string& plus, const std::string& minus,
                       const std::vector<std::string>& lanes, double vdd, const std::vector<std::string>& spans);

}  // namespace sokmeas
