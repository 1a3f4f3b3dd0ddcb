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
    std::string name;
    Signal level;  // less its reference where it has one
};

struct Servos {
    std::vector<Servo> levels;
    double band;         // V about each final value
    double average = 0;  // s of running mean before the band is judged, none at 0
};

Figures measure_start(const Signal& tank, const std::vector<Lane>& lanes, double vdd, const std::vector<Span>& spans,
                      const std::optional<Servos>& servos = std::nullopt);

// Each servo is NAME=COLUMN or NAME=COLUMN,REFERENCE.
struct ServoColumns {
    std::vector<std::string> servos;
    double band;
    double average = 0;
};

std::string start_text(const std::string& file, const std::string& plus, const std::string& minus,
                       const std::vector<std::string>& lanes, double vdd, const std::vector<std::string>& spans,
                       const std::optional<ServoColumns>& servos = std::nullopt);

}  // namespace sokmeas
