#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace sokmeas {

// One line of bash's time with TIMEFORMAT='%U %S'
struct CpuSeconds {
    double user = 0;
    double system = 0;
};

struct CpuRun {
    std::string configuration;
    std::string part;   // rows, fault NAME or clean NAME
    std::string bench;
    std::string point;  // folder name under spec/BENCH (tt, tt_sample_3)
    CpuSeconds main;
    CpuSeconds guess;   // operating-point run ahead of the main run, zero when there is none
};

struct CpuLine {
    std::string configuration;
    std::string part;
    std::string bench;
    std::string corner;  // tt, or tt, 20 samples
    int runs = 0;
    double minutes = 0;
    double longest = 0;  // minutes of the longest run
};

CpuSeconds read_cpu_seconds(const std::filesystem::path& file);
std::vector<CpuRun> find_cpu_runs(const std::filesystem::path& folder);

double run_minutes(const CpuRun& run);
std::vector<CpuLine> sum_cpu(const std::vector<CpuRun>& runs);

std::string cpu_text(const std::vector<std::string>& folders);

}  // namespace sokmeas
