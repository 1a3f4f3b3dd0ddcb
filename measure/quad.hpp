#pragma once

#include "measure/figures.hpp"
#include "measure/table.hpp"

#include <array>
#include <limits>
#include <string>
#include <vector>

namespace sokmeas {

using Lane = std::array<Signal, 4>;  // I, Q, IB, QB

struct Settling {
    double band = std::numeric_limits<double>::infinity();  // degrees of the period
    int periods = 2;                                        // settled periods needed in every lane
};

Figures measure_quad(const std::vector<Lane>& lanes, double vdd, double from, double to,
                     const Settling& settling = {});

std::vector<Lane> read_lanes(const WaveTable& table, const std::vector<std::string>& lanes);

std::string quad_text(const std::string& file, const std::vector<std::string>& lanes, double vdd, double from,
                      double to, const Settling& settling);

}  // namespace sokmeas
