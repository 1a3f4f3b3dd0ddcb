#include "measure/table.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>

namespace sokmeas {

namespace {

std::vector<std::string_view> split(std::string_view line)
{
    const char* blanks = " \t\r";
    std::vector<std::string_view> words;
    auto start = line.find_first_not_of(blanks);
    while (start != std::string_view::npos) {
        auto stop = line.find_first_of(blanks, start);
        words.push_back(line.substr(start, stop - start));
        start = line.find_first_not_of(blanks, stop);
    }
    return words;
}

std::ifstream open(const std::string& path)
{
    std::ifstream in(path);
    if (!in || std::filesystem::is_directory(path))
        throw MeasureError("cannot open " + path);
    return in;
}

std::string at_line(const std::string& path, std::size_t line)
{
    return path + " line " + std::to_string(line) + ": ";
}

}  // namespace

std::optional<double> to_number(std::string_view text)
{
    double value = 0;
    const char* end = text.data() + text.size();
    auto [stop, error] = std::from_chars(text.data(), end, value);
    if (error != std::errc() || stop != end || !std::isfinite(value))
        return std::nullopt;
    return value;
}

std::vector<std::string> words_of(const std::string& line)
{
    std::vector<std::string> words;
    for (auto word : split(line))
        words.emplace_back(word);
    return words;
}

WhiteFlicker fit_white_flicker(const std::vector<double>& frequencies, const std::vector<double>& densities)
{
    if (frequencies.size() != densities.size() || frequencies.size() < 2)
        throw MeasureError("2 points of equal count needed for a white and flicker fit");
    double aa = 0, ab = 0, bb = 0, a1 = 0, b1 = 0;
    for (std::size_t i = 0; i < frequencies.size(); ++i) {
        if (!(densities[i] > 0) || !(frequencies[i] > 0))
            throw MeasureError("no noise at " + show(frequencies[i]) + " Hz");
        double a = 1 / densities[i];
        double b = 1 / (frequencies[i] * densities[i]);
        aa += a * a;
        ab += a * b;
        bb += b * b;
        a1 += a;
        b1 += b;
    }
    double determinant = aa * bb - ab * ab;
    WhiteFlicker fit{(a1 * bb - b1 * ab) / determinant, (aa * b1 - ab * a1) / determinant};
    if (!(determinant > 0) || fit.flicker < 0)
        return {a1 / aa, 0};
    if (fit.white < 0)
        return {0, b1 / bb};
    return fit;
}

std::string show(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

// WAVEFORM TABLE

WaveTable::WaveTable(const std::string& path, const std::string& scale) : path_(path), scale_(scale)
{
    auto in = open(path);
    std::string line;
    std::size_t number = 0;
    while (names_.empty() && std::getline(in, line)) {
        ++number;
        for (auto word : split(line))
            names_.emplace_back(word);
    }
    if (names_.empty())
        throw MeasureError(path + " is empty");

    columns_.resize(names_.size());
    while (std::getline(in, line)) {
        ++number;
        auto words = split(line);
        if (words.empty())
            continue;
        if (words.size() != names_.size())
            throw MeasureError(at_line(path, number) + std::to_string(words.size()) + " fields where the header has "
                               + std::to_string(names_.size()));
        for (std::size_t i = 0; i < words.size(); ++i) {
            auto value = to_number(words[i]);
            if (!value)
                throw MeasureError(at_line(path, number) + "bad number " + std::string(words[i]));
            columns_[i].push_back(*value);
        }
    }
    if (columns_.front().empty())
        throw MeasureError(path + " has no data rows");

    const auto& time = column(scale_);
    auto step = std::adjacent_find(time.begin(), time.end(), std::greater_equal<>());
    if (step != time.end())
        throw MeasureError(path + ": " + scale_ + " does not increase after " + show(*step));
}

const std::vector<double>& WaveTable::column(const std::string& name) const
{
    auto found = std::find(names_.begin(), names_.end(), name);
    if (found == names_.end())
        throw MeasureError("no column " + name + " in " + path_);
    if (std::find(found + 1, names_.end(), name) != names_.end())
        throw MeasureError("column " + name + " appears twice in " + path_);
    return columns_[found - names_.begin()];
}

Signal WaveTable::signal(const std::string& name) const
{
    return {column(scale_), column(name)};
}

Signal WaveTable::difference(const std::string& plus, const std::string& minus) const
{
    Signal signal = this->signal(plus);
    const auto& subtrahend = column(minus);
    for (std::size_t i = 0; i < signal.value.size(); ++i)
        signal.value[i] -= subtrahend[i];
    return signal;
}

// NUMBER TABLE

Rows read_rows(const std::string& path, std::size_t fields)
{
    auto in = open(path);
    Rows rows;
    std::string line;
    for (std::size_t number = 1; std::getline(in, line); ++number) {
        auto words = split(line);
        if (words.empty() || words.front().front() == '#')
            continue;
        if (words.size() != fields)
            throw MeasureError(at_line(path, number) + std::to_string(words.size()) + " fields where "
                               + std::to_string(fields) + " are expected");
        auto& row = rows.emplace_back();
        for (auto word : words) {
            auto value = to_number(word);
            if (!value)
                throw MeasureError(at_line(path, number) + "bad number " + std::string(word));
            row.push_back(*value);
        }
    }
    if (rows.empty())
        throw MeasureError(path + " has no rows");
    return rows;
}

}  // namespace sokmeas
