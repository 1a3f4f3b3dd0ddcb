#include "check.hpp"

#include "measure/cpu.hpp"

#include <cstdio>
#include <fstream>
#include <map>
#include <string>
#include <vector>

using namespace sokmeas;

namespace {

CpuRun run(const std::string& bench, const std::string& point, CpuSeconds main, CpuSeconds guess = {},
           const std::string& part = "rows", const std::string& configuration = "sokclk")
{
    return {configuration, part, bench, point, main, guess};
}

std::string names(const std::vector<CpuLine>& lines)
{
    std::string text;
    for (const auto& line : lines)
        text += line.part + "/" + line.bench + "/" + line.corner + ";";
    return text;
}

std::string write(const std::string& name, const std::string& text)
{
    std::ofstream(name) << text;
    return name;
}

void test_sums()
{
    // 90 s and 30 s with a 6 s guess at vco tt, 600 s at cycles ss, and three quad samples
    auto lines = sum_cpu({run("vco", "tt", {84.25, 5.75}, {5.5, 0.5}), run("cycles", "ss", {588, 12}),
                          run("vco", "tt", {29, 1}), run("quad", "tt_sample_2", {17.1, 0.9}),
                          run("quad", "tt_sample_1", {11.4, 0.6}), run("quad", "tt_sample_3", {23, 1})});
    check::that(names(lines) == "rows/cycles/ss;rows/quad/tt, 3 samples;rows/vco/tt;", "lines " + names(lines));
    if (lines.size() != 3)
        return;
    check::near(lines[0].minutes, 10, 1e-12, "cycles ss minutes");
    check::that(lines[0].runs == 1, "cycles ss runs");
    check::near(lines[1].minutes, 0.9, 1e-12, "quad samples minutes");
    check::that(lines[1].runs == 3, "quad samples runs");
    check::near(lines[2].minutes, 2.1, 1e-12, "vco tt minutes with the guess");
    check::that(lines[2].runs == 2, "the guess is not a run of its own");
    check::near(lines[2].longest, 1.6, 1e-12, "vco tt longest with the guess");

    // User and system seconds both count
    check::near(run_minutes(run("vco", "tt", {45, 0})), 0.75, 1e-12, "user alone");
    check::near(run_minutes(run("vco", "tt", {0, 45})), 0.75, 1e-12, "system alone");
    check::near(run_minutes(run("vco", "tt", {30, 6}, {3, 1})), 40.0 / 60, 1e-12, "run and guess");
}

void test_longest()
{
    CpuRun longer = run("cycles", "tt", {500, 40});
    CpuRun shorter = run("cycles", "tt", {100, 20});
    check::near(sum_cpu({longer, shorter}).front().longest, 9, 1e-12, "longest first");
    check::near(sum_cpu({shorter, longer}).front().longest, 9, 1e-12, "longest last");

    // A guess can make a run the longest
    CpuRun guessed = run("cycles", "tt", {50, 10}, {25, 5});
    CpuRun plain = run("cycles", "tt", {75, 5});
    check::near(sum_cpu({guessed, plain}).front().longest, 1.5, 1e-12, "guessed run first");
    check::near(sum_cpu({plain, guessed}).front().longest, 1.5, 1e-12, "guessed run last");
}

void test_order()
{
    std::vector<CpuRun> runs;
    for (const char* point : {"fs", "ff", "tt_temp=-40", "ss", "tt_sample_2", "tt", "tt_sample_1", "sf"})
        runs.push_back(run("vco", point, {60, 0}));
    check::that(names(sum_cpu(runs))
                    == "rows/vco/tt;rows/vco/tt, 2 samples;rows/vco/tt_temp=-40;rows/vco/ss;rows/vco/ff;rows/vco/fs;"
                       "rows/vco/sf;",
                "corners " + names(sum_cpu(runs)));
    check::that(sum_cpu({run("quad", "ss_sample_4", {1, 0})}).front().corner == "ss, 1 sample", "one sample");

    // Rows first, then the faults by name, each apart from the others
    auto lines = sum_cpu({run("vco", "tt", {60, 0}, {}, "fault lpf_r2_half_length"), run("vco", "tt", {120, 0}),
                          run("vco", "tt", {180, 0}, {}, "clean spec"), run("pfd", "tt", {30, 0})});
    check::that(names(lines) == "rows/pfd/tt;rows/vco/tt;clean spec/vco/tt;fault lpf_r2_half_length/vco/tt;",
                "parts " + names(lines));
    if (lines.size() == 4) {
        check::near(lines[1].minutes, 2, 1e-12, "rows alone");
        check::near(lines[3].minutes, 1, 1e-12, "fault alone");
    }

    // Configurations of one bench stay apart
    auto both = sum_cpu({run("vco", "tt", {60, 0}), run("vco", "tt", {120, 0}, {}, "rows", "clkgen")});
    check::that(both.size() == 2 && both[0].configuration == "sokclk" && both[1].configuration == "clkgen",
                "configurations in the order given");
}

void test_files()
{
    auto seconds = read_cpu_seconds(write("cpu_good.txt", "157.194 0.852\n"));
    check::near(seconds.user, 157.194, 1e-12, "user seconds");
    check::near(seconds.system, 0.852, 1e-12, "system seconds");
    seconds = read_cpu_seconds(write("cpu_bare.txt", "3 1"));
    check::near(seconds.user + seconds.system, 4, 0, "no newline");

    check::fails([] { read_cpu_seconds("cpu_absent.txt"); }, "missing file");
    check::fails([] { read_cpu_seconds(write("cpu_empty.txt", "")); }, "empty file");
    check::fails([] { read_cpu_seconds(write("cpu_blank.txt", "\n \n")); }, "blank file");
    check::fails([] { read_cpu_seconds(write("cpu_one.txt", "157.194\n")); }, "one field");
    check::fails([] { read_cpu_seconds(write("cpu_three.txt", "157.194 0.852 2.5\n")); }, "three fields");
    check::fails([] { read_cpu_seconds(write("cpu_lines.txt", "157.194 0.852\n157.194 0.852\n")); }, "two lines");
    check::fails([] { read_cpu_seconds(write("cpu_negative.txt", "157.194 -0.852\n")); }, "negative system");
    check::fails([] { read_cpu_seconds(write("cpu_comma.txt", "157,194 0,852\n")); }, "decimal comma");
    check::fails([] { read_cpu_seconds(write("cpu_word.txt", "real 2m37.194s\n")); }, "a word");
    check::fails([] { read_cpu_seconds(write("cpu_infinite.txt", "inf 0\n")); }, "infinite");
    check::fails([] { read_cpu_seconds(write("cpu_nan.txt", "0 nan\n")); }, "not a number");
    for (const char* name : {"cpu_good.txt", "cpu_bare.txt", "cpu_empty.txt", "cpu_blank.txt", "cpu_one.txt",
                             "cpu_three.txt", "cpu_lines.txt", "cpu_negative.txt", "cpu_comma.txt", "cpu_word.txt",
                             "cpu_infinite.txt", "cpu_nan.txt"})
        std::remove(name);
}

void test_folders()
{
    const std::string cases = CPU_CASES;
    auto runs = find_cpu_runs(cases + "/sokclk/");
    check::that(runs.size() == 11, "11 runs, found " + std::to_string(runs.size()));

    std::map<std::string, double> minutes;
    for (const auto& found : runs) {
        check::that(found.configuration == "sokclk", "configuration " + found.configuration);
        minutes[found.part + "/" + found.bench + "/" + found.point] += run_minutes(found);
    }
    check::near(minutes["rows/vco/tt"], 2.1, 1e-12, "vco tt");
    check::near(minutes["rows/cycles/ss"], 10, 1e-12, "cycles ss, two levels down");
    check::near(minutes["rows/quad/tt_sample_3"], 0.4, 1e-12, "quad tt_sample_3");
    check::near(minutes["fault lpf_r2_half_length/vco/tt"], 1, 1e-12, "fault");
    check::near(minutes["clean spec/vco/tt"], 2, 1e-12, "clean run");

    auto bench = find_cpu_runs(cases + "/clkgen.sim.clkpath");
    check::that(!bench.empty() && bench.front().configuration == "clkgen", "one bench of clkgen");

    for (const char* name : {"absent", "no_spec", "no_cpu", "empty", "one_field", "negative", "not_number"})
        check::fails([&] { find_cpu_runs(cases + "/" + name); }, name);
    check::fails([] { cpu_text({}); }, "no folder");

    // a guess whose main run never started counts as a run of its own
    auto alone = find_cpu_runs(cases + "/guess_alone");
    check::near(double(alone.size()), 2, 0, "guess alone: runs");
    check::near(run_minutes(alone[0]) + run_minutes(alone[1]), 0.6, 1e-9, "guess alone: minutes");
}

}  // namespace

int main(int argc, char** argv)
{
    const std::map<std::string, void (*)()> cases{
        {"sums", test_sums}, {"longest", test_longest}, {"order", test_order},
        {"files", test_files}, {"folders", test_folders},
    };
    return check::run(argc, argv, cases, "cpu_tests sums|longest|order|files|folders");
}
