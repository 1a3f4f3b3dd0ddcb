#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <string_view>
#include <vector>

namespace sokmeas {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Signal {
    std::vector<double> time;
    std::vector<double> value;
};

class WaveTable {
public:
    // scale names the column that the signals run along (frequency in a noise table)
    explicit WaveTable(const std::string& path, const std::string& scale = "time");

    Signal signal(const std::string& name) const;
    Signal difference(const std::string& plus, const std::string& minus) const;

private:
    const std::vector<double>& column(const std::string& name) const;

    std::string path_;
    std::string scale_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

using Rows = std::vector<std::vector<double>>;

Rows read_rows(const std::string& path, std::size_t fields);

std::optional<double> to_number(std::string_view text);
std::vector<std::string> words_of(const std::string& line);
std::string show(double value);

// S(f) = white + flicker / f by least squares on the relative error, in which it is linear in both.
// A negative part is dropped and the other fitted alone. Every density must be positive.
struct WhiteFlicker {
    double white;
    double flicker;
};
WhiteFlicker fit_white_flicker(const std::vector<double>& frequencies, const std::vector<double>& densities);

}  // namespace sokmeas
