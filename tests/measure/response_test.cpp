#include "check.hpp"
#include "synth.hpp"

#include "measure/figures.hpp"
#include "measure/response.hpp"
#include "measure/signal.hpp"

#include <cmath>

using namespace sokmeas;

namespace {

const double period = 8e-9;

// REF edges every 8 ns from 10 ns. The step run's VCTRL differs by a constant within each period
// from edge 2 on, so the averages are known exactly.
StepRuns step_runs(const std::vector<double>& offsets)
{
    std::vector<double> edges;
    for (int k = 0; k < 11; ++k)
        edges.push_back(10e-9 + k * period);
    auto times = synth::sample_times(0, edges.back() + 1e-9, 15e-12, 25e-12);
    auto ref = synth::sample(times, [&](double t) { return 1.8 * synth::clock(t, edges, 4e-9, 30e-12); });
    auto ripple = [](double t) { return 0.9 + 0.01 * std::sin(2 * 3.14159265358979 * 8e9 * t); };
    auto base = synth::sample(times, ripple);
    auto step = synth::sample(times, [&](double t) {
        int k = int(std::floor((t - edges[2]) / period));
        return ripple(t) + (k >= 0 && k < int(offsets.size()) ? offsets[std::size_t(k)] : 0.0);
    });
    return {ref, base, step};
}

}  // namespace

void test_response()
{
    const std::vector<double> offsets{-5e-3, -12e-3, -18e-3, -20e-3, -17e-3, -12e-3, -8e-3, -5e-3};
    auto runs = step_runs(offsets);
    auto response = step_response(runs, 0.9, 2);
    check::that(response.size() == 8, "eight periods from edge 2 to edge 10");
    for (std::size_t k = 0; k < response.size() && k < offsets.size(); ++k)
        check::near(response[k], offsets[k], 0.1e-3, "period " + std::to_string(k) + " after the step");

    // Transistors alone: the peak is negative, in the fourth period after the step
    auto alone = measure_response(response, {}, period);
    check::near(figure(alone, "response_peak_mv"), -20, 0.1, "peak of the response");
    check::near(figure(alone, "response_peak_ns"), 28, 1e-6, "middle of the peak period");

    // Model off by 2 mV in period 1 and 3 mV in period 4, then the other way round: 15 % both times
    auto model = offsets;
    model[1] += 2e-3;
    model[4] -= 3e-3;
    check::near(figure(measure_response(response, model, period), "step_error_pct"), 15, 0.6, "worst difference last");
    model = offsets;
    model[1] += 3e-3;
    model[4] -= 2e-3;
    auto compared = measure_response(response, model, period);
    check::near(figure(compared, "step_error_pct"), 15, 0.6, "worst difference first");
    check::near(figure(compared, "model_peak_mv"), -20, 0.1, "model peak");

    // The first six of the eleven REF edges: periods 2 to 4 only, and the later ones are left out
    auto counted = step_response(runs, 0.9, 2, 6);
    check::that(counted.size() == 3, "three periods from edge 2 to edge 5");
    for (std::size_t k = 0; k < counted.size(); ++k)
        check::near(counted[k], offsets[k], 0.1e-3, "counted period " + std::to_string(k));
    check::that(step_edges(runs, 0.9, 6).size() == 6, "six edges kept");
    check::near(step_edges(runs, 0.9, 6).back(), 50e-9, 50e-12, "the sixth edge");
    check::that(step_edges(runs, 0.9).size() == 11, "every edge without a count");

    // Failures
    check::fails([&] { step_response(runs, 0.9, 9); }, "one period after the step edge");
    check::fails([&] { step_response(runs, 0.9, 2, 12); }, "more edges asked than the run holds");
    check::fails([&] { step_response(runs, 0.9, 2, 4); }, "too few counted edges for two periods");
    check::fails([&] { step_edges(runs, 0.9, -1); }, "negative count");
    check::fails([&] { measure_response(response, {offsets.begin(), offsets.begin() + 3}, period); }, "short model");
    check::fails([&] { measure_response(std::vector<double>(4, 0.0), {}, period); }, "flat response");
}
