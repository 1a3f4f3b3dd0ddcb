#pragma once

#include "measure/figures.hpp"
#include "measure/table.hpp"

#include <optional>
#include <string>
#include <vector>

namespace sokmeas {

Figures measure_clock(const Signal& clock, double level, double from, double to,
                      std::optional<double> vdd = std::nullopt);
Figures measure_divide(const std::vector<double>& clock, const std::vector<double>& out, int ratio);
Figures measure_lag(const std::vector<double>& first, const std::vector<double>& second);
Figures measure_skew(const std::vector<double>& first, const std::vector<double>& second);

std::string clock_text(const std::string& file, const std::string& signal, double level, double from, double to,
                       std::optional<double> vdd = std::nullopt);
std::string divide_text(const std::string& file, const std::string& clock, const std::string& minus,
                        const std::string& out, double level, double ratio, double from);
std::string lag_text(const std::string& file, const std::string& first, const std::string& second, double level,
                     double from, double to);
std::string skew_text(const std::string& file, const std::string& first, const std::string& second, double level,
                      double from, double to);

}  // namespace sokmeas
