#include "measure/cpu.hpp"

#include "measure/table.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <tuple>

namespace sokmeas {

namespace fs = std::filesystem;

namespace {

enum class Kind { plain, samples, other };

// Where a run is counted, in the order of the table
struct Place {
    bool fault = false;
    std::string part;
    std::string bench;
    int rank = 0;  // tt, ss, ff, then the other corners by name
    std::string corner;
    Kind kind = Kind::plain;
    std::string point;  // kept for a point of another kind only
    std::size_t order = 0;  // configuration in the order given
    std::string configuration;

    auto key() const { return std::tie(fault, part, bench, rank, corner, kind, point, order, configuration); }
    bool operator<(const Place& other) const { return key() < other.key(); }
};

struct Sum {
    int runs = 0;
    double minutes = 0;
    double longest = 0;
    std::set<std::string> points;
};

Place place_of(const CpuRun& run, std::vector<std::string>& configurations)
{
    auto found = std::find(configurations.begin(), configurations.end(), run.configuration);
    if (found == configurations.end())
        found = configurations.insert(found, run.configuration);

    static const std::regex sample("[^_]+_sample_[0-9]+");
    static const std::vector<std::string> corners{"tt", "ss", "ff"};
    Place place;
    place.fault = run.part != "rows";
    place.part = run.part;
    place.bench = run.bench;
    place.corner = run.point.substr(0, run.point.find('_'));
    place.rank = int(std::find(corners.begin(), corners.end(), place.corner) - corners.begin());
    if (std::regex_match(run.point, sample))
        place.kind = Kind::samples;
    else if (place.corner != run.point)
        place.kind = Kind::other;
    if (place.kind == Kind::other)
        place.point = run.point;
    place.order = std::size_t(found - configurations.begin());
    place.configuration = run.configuration;
    return place;
}

std::string corner_label(const Place& place, std::size_t samples)
{
    if (place.kind == Kind::other)
        return place.point;
    if (place.kind == Kind::plain)
        return place.corner;
    return place.corner + ", " + std::to_string(samples) + (samples == 1 ? " sample" : " samples");
}

std::string tenth(double minutes)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.1f", minutes);
    return text;
}

// FOLDER WALK

std::vector<fs::path> folders_in(const fs::path& folder)
{
    std::vector<fs::path> found;
    std::error_code error;
    for (fs::directory_iterator entry(folder, error), end; !error && entry != end; entry.increment(error)) {
        std::error_code broken;
        if (entry->is_directory(broken))
            found.push_back(entry->path());
    }
    if (error)
        throw MeasureError("cannot read " + folder.string() + ": " + error.message());
    std::sort(found.begin(), found.end());
    return found;
}

// Every folder below the point that holds a cpu.txt is one ngspice run.
void collect(const fs::path& folder, const CpuRun& place, std::vector<CpuRun>& runs)
{
    auto main = folder / "cpu.txt";
    auto guess = folder / "guess_cpu.txt";
    std::error_code error;
    bool has_main = fs::exists(main, error);
    bool has_guess = fs::exists(guess, error);
    // A guess whose bench stopped before the main run is a run of its own.
    if (has_main || has_guess) {
        auto run = place;
        if (has_main)
            run.main = read_cpu_seconds(main);
        if (has_guess)
            run.guess = read_cpu_seconds(guess);
        runs.push_back(run);
    }
    for (const auto& below : folders_in(folder))
        collect(below, place, runs);
}

void walk_spec(const fs::path& spec, const std::string& configuration, const std::string& part,
               std::vector<CpuRun>& runs)
{
    for (const auto& bench : folders_in(spec))
        for (const auto& point : folders_in(bench))
            collect(point, {configuration, part, bench.filename().string(), point.filename().string(), {}, {}}, runs);
}

std::string configuration_of(const fs::path& folder)
{
    auto path = fs::absolute(folder).lexically_normal();
    if (!path.has_filename())
        path = path.parent_path();
    auto name = path.filename().string();
    auto suffix = name.rfind(".sim.");
    if (suffix != std::string::npos && suffix > 0 && suffix + 5 < name.size())
        name.erase(suffix);
    return name;
}

}  // namespace

// CPU TIME FILES

CpuSeconds read_cpu_seconds(const fs::path& file)
{
    std::ifstream input(file);
    if (!input || fs::is_directory(file))
        throw MeasureError("cannot open " + file.string());
    std::vector<std::string> lines;
    for (std::string line; std::getline(input, line);)
        if (!words_of(line).empty())
            lines.push_back(line);
    if (lines.empty())
        throw MeasureError(file.string() + " is empty");
    if (lines.size() != 1)
        throw MeasureError(file.string() + ": " + std::to_string(lines.size()) + " lines where one is expected");

    auto words = words_of(lines.front());
    if (words.size() != 2)
        throw MeasureError(file.string() + ": " + std::to_string(words.size())
                           + " fields where 2 (user and system seconds) are expected");
    double seconds[2];
    for (int i = 0; i < 2; ++i) {
        auto value = to_number(words[i]);
        if (!value)
            throw MeasureError(file.string() + ": bad number " + words[i]);
        if (*value < 0)
            throw MeasureError(file.string() + ": negative time " + words[i]);
        seconds[i] = *value;
    }
    return {seconds[0], seconds[1]};
}

// A signoff output folder holds the rows in spec/BENCH/POINT and each planted fault's rerun in
// faults/FAULT/run/spec/BENCH/POINT. A fault that stopped before its simulations has no spec folder.
std::vector<CpuRun> find_cpu_runs(const fs::path& folder)
{
    std::error_code error;
    if (!fs::is_directory(folder, error))
        throw MeasureError("no folder " + folder.string());
    auto configuration = configuration_of(folder);
    auto spec = folder / "spec";
    if (!fs::is_directory(spec, error))
        throw MeasureError(folder.string() + " has no spec folder");

    std::vector<CpuRun> runs;
    walk_spec(spec, configuration, "rows", runs);
    if (runs.empty())
        throw MeasureError("no cpu.txt under " + spec.string());

    auto faults = folder / "faults";
    if (!fs::is_directory(faults, error))
        return runs;
    for (const auto& fault : folders_in(faults)) {
        auto name = fault.filename().string();
        auto part = name.rfind("clean-", 0) == 0 ? "clean " + name.substr(6) : "fault " + name;
        if (fs::is_directory(fault / "run" / "spec", error))
            walk_spec(fault / "run" / "spec", configuration, part, runs);
    }
    return runs;
}

// SUMS

double run_minutes(const CpuRun& run)
{
    return (run.main.user + run.main.system + run.guess.user + run.guess.system) / 60;
}

std::vector<CpuLine> sum_cpu(const std::vector<CpuRun>& runs)
{
    std::vector<std::string> configurations;
    std::map<Place, Sum> sums;
    for (const auto& run : runs) {
        auto& sum = sums[place_of(run, configurations)];
        sum.runs += 1;
        sum.minutes += run_minutes(run);
        sum.longest = std::max(sum.longest, run_minutes(run));
        sum.points.insert(run.point);
    }

    std::vector<CpuLine> lines;
    for (const auto& [place, sum] : sums)
        lines.push_back({place.configuration, place.part, place.bench, corner_label(place, sum.points.size()), sum.runs,
                         sum.minutes, sum.longest});
    return lines;
}

// REPORT

std::string cpu_text(const std::vector<std::string>& folders)
{
    if (folders.empty())
        throw MeasureError("no folder given");
    std::vector<CpuRun> runs;
    for (const auto& folder : folders) {
        auto found = find_cpu_runs(folder);
        runs.insert(runs.end(), found.begin(), found.end());
    }

    std::string text = "| Configuration | Part | Bench | Corner | Runs | CPU minutes | Longest run |\n"
                       "|---|---|---|---|---|---|---|\n";
    for (const auto& line : sum_cpu(runs))
        text += "| " + line.configuration + " | " + line.part + " | " + line.bench + " | " + line.corner + " | "
                + std::to_string(line.runs) + " | " + tenth(line.minutes) + " | " + tenth(line.longest) + " |\n";

    // Totals per configuration in the order given
    std::vector<std::string> configurations;
    std::map<std::string, std::pair<double, double>> totals;
    double total = 0;
    for (const auto& run : runs) {
        if (std::find(configurations.begin(), configurations.end(), run.configuration) == configurations.end())
            configurations.push_back(run.configuration);
        auto& sums = totals[run.configuration];
        (run.part == "rows" ? sums.first : sums.second) += run_minutes(run);
        total += run_minutes(run);
    }
    text += "\n";
    for (const auto& name : configurations) {
        text += "cpu_total " + name + " rows = " + tenth(totals[name].first) + "\n";
        text += "cpu_total " + name + " faults = " + tenth(totals[name].second) + "\n";
    }
    text += "cpu_total = " + tenth(total) + "\n";
    return text;
}

}  // namespace sokmeas
