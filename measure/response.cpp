#include "measure/response.hpp"

#include "measure/signal.hpp"

#include <cmath>
#include <string>

namespace sokmeas {

std::vector<double> step_edges(const StepRuns& runs, double level, int edge_count)
{
    auto edges = crossings(runs.base_ref, level, Slope::rising);
    if (edge_count < 0)
        throw MeasureError("a count of REF edges cannot be negative");
    if (edge_count > 0) {
        if (edges.size() < std::size_t(edge_count))
            throw MeasureError(std::to_string(edge_count) + " REF edges needed, found " + std::to_string(edges.size()));
        edges.resize(std::size_t(edge_count));
    }
    return edges;
}

std::vector<double> step_response(const StepRuns& runs, double level, int first_index, int edge_count)
{
    auto edges = step_edges(runs, level, edge_count);
    if (first_index < 0 || edges.size() < std::size_t(first_index) + 3)
        throw MeasureError("2 periods after REF edge " + std::to_string(first_index) + " needed, found "
                           + std::to_string(edges.size()) + " REF edges");
    if (edges.back() > runs.step_vctrl.time.back())
        throw MeasureError("the step run ends before the last REF edge of the run with no step");

    std::vector<double> response;
    for (std::size_t k = std::size_t(first_index); k + 1 < edges.size(); ++k) {
        double start = edges[k];
        double stop = edges[k + 1];
        double base = integral(slice(runs.base_vctrl, start, stop)) / (stop - start);
        double step = integral(slice(runs.step_vctrl, start, stop)) / (stop - start);
        response.push_back(step - base);
    }
    return response;
}

Figures measure_response(const std::vector<double>& transistors, const std::vector<double>& model, double period)
{
    if (transistors.empty())
        throw MeasureError("no period after the step");
    std::size_t peak = 0;
    for (std::size_t k = 1; k < transistors.size(); ++k)
        if (std::abs(transistors[k]) > std::abs(transistors[peak]))
            peak = k;
    if (!(std::abs(transistors[peak]) > 0))
        throw MeasureError("the transistor response is zero");

    // Periods are counted from the step edge, and the peak is placed at the middle of its period.
    Figures figures{
        {"response_peak_mv", transistors[peak] * 1e3},
        {"response_peak_ns", (peak + 0.5) * period * 1e9},
        {"response_periods", double(transistors.size())},
    };
    if (model.empty())
        return figures;
    if (model.size() < transistors.size())
        throw MeasureError("the model gives " + std::to_string(model.size()) + " periods after the step, "
                           + std::to_string(transistors.size()) + " needed");

    std::size_t model_peak = 0;
    double largest = 0;
    for (std::size_t k = 0; k < transistors.size(); ++k) {
        if (std::abs(model[k]) > std::abs(model[model_peak]))
            model_peak = k;
        largest = std::max(largest, std::abs(transistors[k] - model[k]));
    }
    figures.push_back({"model_peak_mv", model[model_peak] * 1e3});
    figures.push_back({"model_peak_ns", (model_peak + 0.5) * period * 1e9});
    figures.push_back({"step_error_pct", largest / std::abs(transistors[peak]) * 100});
    return figures;
}

}  // namespace sokmeas
