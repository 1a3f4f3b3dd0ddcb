#pragma once

#include "measure/table.hpp"

#include <string>
#include <vector>

namespace sokmeas {

struct Figure {
    std::string name;
    double value;
};

using Figures = std::vector<Figure>;

double figure(const Figures& figures, const std::string& name);

struct Pair {
    double ref;    // REF edge time
    double error;  // FB minus REF, positive when FB is late
};

std::vector<Pair> pair_edges(const std::vector<double>& ref, const std::vector<double>& fb, double period, double end,
                             bool slips = false);

struct SettleSetup {
    double fref;
    double kvco;    // Hz/V
    double window;  // s
    double band;    // s
};

struct LoopRun {
    Signal ref;
    Signal fb;
    Signal vctrl;
};

struct Supply {
    std::string name;
    Signal current;  // as the source reports it, negative when delivering
};

Figures measure_freq(const std::vector<double>& rising);
Figures measure_count(const std::vector<double>& osc, const std::vector<double>& fb);
Figures measure_settle(const std::vector<double>& ref, const std::vector<double>& fb, const Signal& vctrl,
                       const SettleSetup& setup);
Figures measure_cycles(const LoopRun& base, const LoopRun& lead, const LoopRun& lag, double level, double from);
Figures measure_bank(const Rows& rows, double vdd);
Figures measure_tuning(const Rows& rows, double vdd, double target, double landing);
Figures measure_solve(const Rows& rows, double target);
Figures measure_mean(const Signal& signal, double from, double to);
Figures measure_power(const std::vector<Supply>& supplies, double vdd, double from, double to);

}  // namespace sokmeas
