#include "check.hpp"

#include "model/cli.hpp"
#include "model/linear.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

using namespace sokmodel;
using namespace check;

namespace {

namespace fs = std::filesystem;

std::string corners(const std::string& name)
{
    return std::string(SOKMODEL_CORNERS) + "/" + name;
}

std::string scratch(const std::string& name)
{
    auto path = fs::temp_directory_path() / ("sokmodel_partial_" + name);
    fs::remove_all(path);
    fs::create_directories(path);
    return path.string();
}

// The corner in FROM copied to TO with only the tuning rows that keep accepts
void cut(const std::string& from, const std::string& to, const std::function<bool(int, double)>& keep)
{
    fs::create_directories(to);
    for (const auto& entry : fs::directory_iterator(from))
        if (entry.path().filename() != "tuning.txt")
            fs::copy_file(entry.path(), fs::path(to) / entry.path().filename());
    std::ifstream in(from + "/tuning.txt");
    std::ofstream out(to + "/tuning.txt");
    for (std::string line; std::getline(in, line);) {
        std::istringstream words(line);
        int code = 0;
        double vctrl = 0;
        if (line.empty() || line.front() == '#' || (words >> code >> vctrl && keep(code, vctrl)))
            out << line << '\n';
    }
}

struct Run {
    int status;
    std::string out, err;
};

Run call(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    int status = run(args, out, err);
    return {status, out.str(), err.str()};
}

void refused(const Run& result, const std::string& what, const std::string& piece)
{
    that(result.status == 2 && result.out.empty(), what + " did not fail");
    that(result.err.find(piece) != std::string::npos, what + ": message \"" + result.err + "\" lacks \"" + piece + "\"");
}

}  // namespace

void test_partial()
{
    // SCALED FROM A NEIGHBOUR
    // Code 7 is 4.0 GHz at 0.9 V, so code 8 is code 7 times 3.96/4.0. A shift of -40 MHz would
    // give 4.06 and 3.86 GHz at the ends.
    auto scaled = read_tuning(cases("partial/scaled.txt"));
    that(scaled.has(7) && scaled.has(8) && !scaled.has(0) && !scaled.has(9), "codes present");
    near(scaled.curve(8).at(0.9), 3.96e9, 1, "code 8 through its own row");
    near(scaled.curve(8).at(1.4), 4.059e9, 1e3, "code 8 at 1.4 V");
    near(scaled.curve(8).at(0.4), 3.861e9, 1e3, "code 8 at 0.4 V");
    that(scaled.curve(8).points().size() == 2 && scaled.curve(8).low() == 0.4 && scaled.curve(8).high() == 1.4,
         "code 8 on the control voltages of code 7");
    near(scaled.curve(7).at(1.4), 4.1e9, 0, "code 7 kept");

    // NEAREST FULL CODE
    // Codes 2 and 8 have curves, 4.2 GHz and 3.9 GHz at 0.9 V and 4.3 and 3.96 GHz at 1.4 V.
    auto nearest = read_tuning(cases("partial/nearest.txt"));
    near(nearest.curve(0).at(1.4), 4.3e9 * 4.30 / 4.20, 1e3, "code 0 from code 2 above it");
    near(nearest.curve(4).at(1.4), 4.3e9 * 4.10 / 4.20, 1e3, "code 4 from code 2, two below against four above");
    near(nearest.curve(5).at(1.4), 4.3e9 * 4.05 / 4.20, 1e3, "code 5 from code 2 on a tie");
    near(nearest.curve(12).at(1.4), 3.96e9 * 3.70 / 3.90, 1e3, "code 12 from code 8 below it");
    that(nearest.curve(5).points().size() == 2 && nearest.curve(12).points().size() == 3,
         "control voltages of the code shaped from");

    // Code 6 has its row at 1.0 V, where code 8 is 3.912 GHz, two above against four below.
    near(nearest.curve(6).at(1.0), 4.0e9, 1, "code 6 through its own row");
    near(nearest.curve(6).at(1.4), 3.96e9 * 4.0 / 3.912, 1e3, "code 6 from code 8 at 1.4 V");
    near(nearest.curve(6).at(0.4), 3.88e9 * 4.0 / 3.912, 1e3, "code 6 from code 8 at 0.4 V");
    that(!nearest.has(1) && !nearest.has(15), "codes left out stay absent");

    // ABSENT CODES
    auto short_table = read_tuning(cases("partial/no_code_15.txt"));
    that(short_table.has(14) && !short_table.has(15), "code 15 absent");
    fails([&] { short_table.curve(15); }, "curve of an absent code", {"no_code_15.txt", "code 15 is not in the tuning table"});
    fails([&] { short_table.require_every_code(); }, "every code asked for", {"code 15 is not in the tuning table"});
    fails([] { read_tuning(cases("partial/one_row_only.txt")); }, "one-row codes only",
          {"one_row_only.txt", "no code has two rows or more"});

    auto linear = read_corner(cases("linear"));
    linear.tuning = short_table;
    fails([&] { calibrated_code(linear); }, "calibration with a code absent", {"code 15 is not in the tuning table"});
    fails([&] { operating_point(linear); }, "operating point with a code absent", {"code 15"});

    // STEP ON A PARTIAL TABLE
    // The table holds the stepped code alone, or with the VDD/2 rows of its neighbours. The
    // figures must match those on the full table to the last digit printed.
    auto tt = corners("tt");
    auto point = operating_point(read_corner(tt));
    int stepped = point.code;
    auto alone = scratch("alone");
    cut(tt, alone, [&](int code, double) { return code == stepped; });
    auto walked = scratch("walked");
    cut(tt, walked, [&](int code, double vctrl) {
        return code == stepped || (std::abs(code - stepped) == 1 && vctrl == 0.9);
    });
    auto step = [&](const std::string& folder, int code) {
        return call({"step", "--corner", folder, "--code", std::to_string(code), "--vstart", std::to_string(point.vctrl_v),
                     "--step-s", "1e-10", "--at-s", "8e-8", "--length-s", "4e-7"});
    };
    auto full = step(tt, stepped);
    that(full.status == 0 && full.err.empty(), "step on the full table: " + full.err);
    that(std::count(full.out.begin(), full.out.end(), '\n') == 51, "header and 50 rows");
    for (const auto& folder : {alone, walked}) {
        auto partial = step(folder, stepped);
        that(partial.status == 0 && partial.err.empty(), "step on " + folder + ": " + partial.err);
        that(partial.out == full.out, "step on " + folder + " as on the full table");
    }
    int other = (stepped + 1) % codes;
    refused(step(alone, other), "step at an absent code", "code " + std::to_string(other) + " is not in the tuning table");

    // EVERY CODE NEEDED
    // The code left out lies far from the operating point, so only a scan of every code finds it missing.
    int missing = (stepped + 8) % codes;
    auto absent = "code " + std::to_string(missing) + " is not in the tuning table";
    auto without = scratch("without");
    cut(tt, without, [&](int code, double) { return code != missing; });
    refused(call({"linear", "--corner", without}), "linear with a code left out", absent);
    refused(call({"cold", "--corner", without}), "cold start with a code left out", absent);

    auto jitter = scratch("jitter");
    cut(cases("jitter"), jitter, [](int code, double) { return code != 11; });
    refused(call({"jitter", "--corner", jitter, "--spectrum", jitter + "/phase_noise.txt"}), "jitter without code 11",
            "code 11 is not in the tuning table");

    auto logic = scratch("logic");
    cut(cases("tt"), logic + "/tt", [](int code, double) { return code != 11; });
    cut(cases("ss"), logic + "/ss", [](int, double) { return true; });
    cut(cases("ff"), logic + "/ff", [](int, double) { return true; });
    refused(call({"logic", "--cases", logic}), "logic bench without code 11 at tt", "code 11 is not in the tuning table");
}
