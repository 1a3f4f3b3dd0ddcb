#include "model/tables.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace sokmodel {

namespace {

struct Line {
    std::size_t number;
    std::vector<std::string> words;
};

std::vector<Line> read_lines(const std::string& path)
{
    std::ifstream in(path);
    if (!in || std::filesystem::is_directory(path))
        throw ModelError("cannot open " + path);
    std::vector<Line> lines;
    std::string text;
    std::size_t number = 0;
    while (std::getline(in, text)) {
        ++number;
        auto first = text.find_first_not_of(" \t\r");
        if (first == std::string::npos || text[first] == '#')
            continue;
        std::istringstream words(text);
        Line line{number, {}};
        for (std::string word; words >> word;)
            line.words.push_back(word);
        lines.push_back(line);
    }
    if (lines.empty())
        throw ModelError(path + ": no data rows");
    return lines;
}

std::string where(const std::string& path, std::size_t line)
{
    return path + " line " + std::to_string(line);
}

std::vector<double> numbers(const std::string& path, const Line& line, std::size_t fields)
{
    if (line.words.size() != fields)
        throw ModelError(where(path, line.number) + ": " + std::to_string(line.words.size()) + " fields where "
                         + std::to_string(fields) + " are expected");
    std::vector<double> values;
    for (const auto& word : line.words)
        values.push_back(to_number(word, where(path, line.number)));
    return values;
}

// name = value lines, each field exactly once, apart from the optional ones. Names that start with
// ignored (when it is not empty) may be added freely and are skipped. Returns the line of every field.
std::map<std::string, std::size_t> read_named(const std::string& path, const std::map<std::string, double*>& fields,
                                              const std::string& ignored = "",
                                              const std::set<std::string>& optional = {})
{
    std::map<std::string, std::size_t> seen;
    for (const auto& line : read_lines(path)) {
        if (line.words.size() != 3 || line.words[1] != "=")
            throw ModelError(where(path, line.number) + ": expected name = value");
        const auto& name = line.words[0];
        auto field = fields.find(name);
        if (field == fields.end()) {
            if (!ignored.empty() && name.rfind(ignored, 0) == 0)
                continue;
            throw ModelError(where(path, line.number) + ": unknown name " + name);
        }
        if (seen.count(name))
            throw ModelError(where(path, line.number) + ": " + name + " is given twice");
        seen[name] = line.number;
        *field->second = to_number(line.words[2], where(path, line.number));
    }
    for (const auto& [name, field] : fields)
        if (!seen.count(name) && !optional.count(name))
            throw ModelError(path + ": " + name + " is missing");
    return seen;
}

}  // namespace

double to_number(const std::string& text, const std::string& where)
{
    double value = 0;
    const char* end = text.data() + text.size();
    auto [stop, error] = std::from_chars(text.data(), end, value);
    if (error != std::errc() || stop != end || !std::isfinite(value))
        throw ModelError(where + ": bad number " + text);
    return value;
}

// CURVE

Curve::Curve(std::vector<Point> points) : points_(std::move(points))
{
    if (points_.size() < 2)
        throw ModelError("a curve needs two points");
}

int Curve::segment(double volts) const
{
    if (volts < points_.front().volts)
        return -1;
    auto above = std::upper_bound(points_.begin(), points_.end(), volts,
                                  [](double v, const Point& point) { return v < point.volts; });
    return static_cast<int>(above - points_.begin()) - 1;
}

double Curve::gain(int segment) const
{
    if (segment < 0 || segment + 1 >= static_cast<int>(points_.size()))
        return 0;
    const auto& a = points_[segment];
    const auto& b = points_[segment + 1];
    return (b.value - a.value) / (b.volts - a.volts);
}

double Curve::offset(int segment) const
{
    if (segment < 0)
        return points_.front().value;
    if (segment + 1 >= static_cast<int>(points_.size()))
        return points_.back().value;
    return points_[segment].value - gain(segment) * points_[segment].volts;
}

double Curve::at(double volts) const
{
    int index = segment(volts);
    return offset(index) + gain(index) * volts;
}

double Curve::slope(double volts) const
{
    int index = segment(volts);
    if (index + 1 >= static_cast<int>(points_.size()) && volts == points_.back().volts)
        --index;
    return gain(index);
}

// A pump cannot drive VCP past its rails, whatever the table holds there.
double Pump::up_at(double vcp, double vdd) const
{
    return vcp >= vdd ? 0.0 : up.at(vcp);
}

double Pump::down_at(double vcp) const
{
    return vcp <= 0 ? 0.0 : down.at(vcp);
}

// TUNING

bool Tuning::has(int code) const
{
    return code >= 0 && code < codes && curves_[code].has_value();
}

const Curve& Tuning::curve(int code) const
{
    if (!has(code))
        throw ModelError((source_.empty() ? "" : source_ + ": ") + "code " + std::to_string(code)
                         + " is not in the tuning table");
    return *curves_[code];
}

void Tuning::set(int code, Curve curve)
{
    if (code < 0 || code >= codes)
        throw ModelError("code " + std::to_string(code) + " is not 0 to 15");
    curves_[code] = std::move(curve);
}

void Tuning::require_every_code() const
{
    for (int code = 0; code < codes; ++code)
        curve(code);
}

// TABLES

Tuning read_tuning(const std::string& path)
{
    std::array<std::vector<std::pair<Point, std::size_t>>, codes> rows;
    for (const auto& line : read_lines(path)) {
        auto values = numbers(path, line, 3);
        double code = values[0];
        if (code < 0 || code >= codes || code != std::floor(code))
            throw ModelError(where(path, line.number) + ": code " + line.words[0] + " is not 0 to 15");
        rows[static_cast<int>(code)].push_back({{values[1], values[2]}, line.number});
    }

    Tuning tuning(path);
    bool shaped = false;
    for (int code = 0; code < codes; ++code) {
        auto& points = rows[code];
        std::stable_sort(points.begin(), points.end(),
                         [](const auto& a, const auto& b) { return a.first.volts < b.first.volts; });
        std::vector<Point> curve;
        for (std::size_t i = 0; i < points.size(); ++i) {
            const auto& [point, number] = points[i];
            if (point.value <= 0)
                throw ModelError(where(path, number) + ": frequency must be positive");
            if (i > 0 && point.volts == points[i - 1].first.volts)
                throw ModelError(where(path, number) + ": code " + std::to_string(code) + " repeats a vctrl_v");
            if (i > 0 && point.value <= points[i - 1].first.value)
                throw ModelError(where(path, number) + ": frequency of code " + std::to_string(code)
                                 + " does not rise with vctrl_v");
            curve.push_back(point);
        }
        if (curve.size() >= 2) {
            tuning.set(code, Curve(curve));
            shaped = true;
        }
    }
    if (!shaped)
        throw ModelError(path + ": no code has two rows or more");

    // SINGLE ROWS
    // A code of one row takes the curve of the nearest code of two rows or more, the lower one on a
    // tie, scaled to pass through its own row: f(v) = f_nearest(v) * f(v0) / f_nearest(v0).
    auto full = [&](int code) { return rows[code].size() >= 2; };
    auto nearest_full = [&](int code) {
        int nearest = -1;
        for (int other = 0; other < codes; ++other)
            if (full(other) && (nearest < 0 || std::abs(other - code) < std::abs(nearest - code)))
                nearest = other;
        return nearest;
    };
    for (int code = 0; code < codes; ++code) {
        if (rows[code].size() != 1)
            continue;
        const auto& row = rows[code].front().first;
        const auto& shape = tuning.curve(nearest_full(code));
        double scale = row.value / shape.at(row.volts);
        std::vector<Point> scaled;
        for (const auto& point : shape.points())
            scaled.push_back({point.volts, point.value * scale});
        tuning.set(code, Curve(scaled));
    }
    return tuning;
}

Pump read_pump(const std::string& path)
{
    std::vector<Point> up, down;
    for (const auto& line : read_lines(path)) {
        auto values = numbers(path, line, 3);
        if (!up.empty() && values[0] <= up.back().volts)
            throw ModelError(where(path, line.number) + ": vcp_v does not rise");
        if (values[1] < 0 || values[2] < 0)
            throw ModelError(where(path, line.number) + ": currents are magnitudes and cannot be negative");
        up.push_back({values[0], values[1]});
        down.push_back({values[0], values[2]});
    }
    if (up.size() < 2)
        throw ModelError(path + ": one row, two or more are needed");
    return {Curve(up), Curve(down)};
}

LoopValues read_loop(const std::string& path)
{
    LoopValues loop;
    std::map<std::string, double*> fields{
        {"fref_hz", &loop.fref_hz}, {"n", &loop.n},           {"vdd_v", &loop.vdd_v},     {"r2_ohm", &loop.r2_ohm},
        {"c1_f", &loop.c1_f},       {"c2_f", &loop.c2_f},     {"r3_ohm", &loop.r3_ohm},   {"c3_f", &loop.c3_f},
        {"reset_s", &loop.reset_s}, {"skew_s", &loop.skew_s}, {"hold_ohm", &loop.hold_ohm},
        {"alone_vcp_v", &loop.alone_vcp_v}, {"up_alone_a", &loop.up_alone_a}, {"down_alone_a", &loop.down_alone_a},
    };
    const std::set<std::string> alone{"alone_vcp_v", "up_alone_a", "down_alone_a"};
    auto seen = read_named(path, fields, "", alone);
    for (const auto& [name, field] : fields)
        if (name != "skew_s" && seen.count(name) && *field <= 0)
            throw ModelError(where(path, seen[name]) + ": " + name + " must be positive");
    if (loop.n != std::floor(loop.n))
        throw ModelError(where(path, seen["n"]) + ": n must be a whole number");
    std::size_t given = 0;
    for (const auto& name : alone)
        given += seen.count(name);
    if (given != 0 && given != alone.size())
        throw ModelError(path + ": alone_vcp_v, up_alone_a and down_alone_a go together");
    return loop;
}

Corner read_corner(const std::string& folder)
{
    Corner corner;
    corner.folder = folder;
    corner.tuning = read_tuning(folder + "/tuning.txt");
    corner.pump = read_pump(folder + "/pump.txt");
    corner.loop = read_loop(folder + "/loop.txt");
    return corner;
}

// NOISE TABLES

NoiseValues read_noise(const std::string& path)
{
    NoiseValues noise;
    std::map<std::string, double*> fields{
        {"vco_pn_1mhz_dbc", &noise.vco_pn_1mhz_dbc},
        {"vco_flicker_corner_hz", &noise.vco_flicker_corner_hz},
        {"pump_noise_a2_hz", &noise.pump_noise_a2_hz},
        {"pump_flicker_corner_hz", &noise.pump_flicker_corner_hz},
        {"pump_on_s", &noise.pump_on_s},
        {"divider_jitter_s", &noise.divider_jitter_s},
        {"clockpath_jitter_s", &noise.clockpath_jitter_s},
    };
    auto seen = read_named(path, fields, "info_");
    if (noise.vco_pn_1mhz_dbc >= 0)
        throw ModelError(where(path, seen["vco_pn_1mhz_dbc"]) + ": vco_pn_1mhz_dbc must be negative");
    for (const char* name : {"vco_flicker_corner_hz", "pump_flicker_corner_hz"})
        if (*fields[name] < 0)
            throw ModelError(where(path, seen[name]) + ": " + name + " cannot be negative");
    for (const char* name : {"pump_noise_a2_hz", "pump_on_s", "divider_jitter_s", "clockpath_jitter_s"})
        if (*fields[name] <= 0)
            throw ModelError(where(path, seen[name]) + ": " + name + " must be positive");
    return noise;
}

FilterNoise::FilterNoise(std::vector<NoiseRow> rows, std::string source) : rows_(std::move(rows)), source_(std::move(source))
{
    if (rows_.size() < 2)
        throw ModelError(source_ + ": a noise table needs two rows");
}

double FilterNoise::at(double hz) const
{
    if (hz < rows_.front().hz || hz > rows_.back().hz) {
        std::ostringstream text;
        text << source_ << ": no noise at " << hz << " Hz, the table covers " << rows_.front().hz << " to "
             << rows_.back().hz << " Hz";
        throw ModelError(text.str());
    }
    auto above = std::upper_bound(rows_.begin(), rows_.end(), hz, [](double f, const NoiseRow& row) { return f < row.hz; });
    if (above == rows_.end())
        return rows_.back().v2_hz;
    const auto& a = *(above - 1);
    const auto& b = *above;
    double slope = std::log(b.v2_hz / a.v2_hz) / std::log(b.hz / a.hz);
    return a.v2_hz * std::pow(hz / a.hz, slope);
}

// The rows must rise in frequency no faster than 20 a decade. The 1 % allows for the digits printed.
FilterNoise read_filter_noise(const std::string& path)
{
    double widest = std::pow(10.0, 1 / filter_rows_per_decade) * 1.01;
    std::vector<NoiseRow> rows;
    for (const auto& line : read_lines(path)) {
        auto values = numbers(path, line, 2);
        if (values[0] <= 0 || values[1] <= 0)
            throw ModelError(where(path, line.number) + ": frequency and noise must be positive");
        if (!rows.empty() && values[0] <= rows.back().hz)
            throw ModelError(where(path, line.number) + ": frequency_hz does not rise");
        if (!rows.empty() && values[0] > widest * rows.back().hz)
            throw ModelError(where(path, line.number) + ": fewer than " + std::to_string(int(filter_rows_per_decade))
                             + " rows a decade below " + line.words[0] + " Hz");
        rows.push_back({values[0], values[1]});
    }
    if (rows.size() < 2)
        throw ModelError(path + ": one row, two or more are needed");
    return {rows, path};
}

}  // namespace sokmodel
