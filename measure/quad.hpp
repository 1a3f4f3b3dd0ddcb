#pragma once

#include "measure/figures.hpp"
#include "measure/table.hpp"

#include <array>
#include <string>
#include <vector>

namespace sokmeas {

using Lane = std::array<Signal, 4>;  // I, Q, IB, QB

Figures measure_quad(const std::vector<Lane>& lanes, double vdd, double from, double to);

std::string quad_text(const std::string& file, const std::vector<std::string>& lanes, double vdd, double from,
                      double to);

}  // namespace sokmeas
