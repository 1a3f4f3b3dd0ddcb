#pragma once

#include "measure/figures.hpp"
#include "measure/quad.hpp"
#include "measure/table.hpp"

#include <optional>
#include <string>
#include <vector>

namespace sokmeas {

struct Span {
    double from;  // EN rises
    double to;    // EN falls or the run ends
};

struct Servo {
    Signal difference;  // servo less its reference
    double band;        // V about the final value
};

Figures measure_start(const Signal& tank, const std::vector<Lane>& lanes, double vdd, const std::vector<Span>& spans,
                      const std::optional<Servo>& servo = std::nullopt);

struct ServoColumns {
    std::string plus;
    std::string minus;
    double band;
};

std::string start_text(const std::string& file, const std::string& plus, const std::string& minus,
                       const std::vector<std::string>& lanes, double vdd, const std::vector<std::string>& spans,
                       const std::optional<ServoColumns>& servo = std::nullopt);

}  // namespace sokmeas
