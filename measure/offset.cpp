#include "measure/offset.hpp"

#include "measure/signal.hpp"

#include <cmath>
#include <string>

namespace sokmeas {

namespace {

struct Periods {
    std::vector<double> errors;
    std::vector<double> charges;
};

// Each period runs from a quarter period before its REF edge, well clear of both pulses. The first
// is left out.
Periods charge_periods(const std::vector<double>& ref, const std::vector<double>& fb, const Signal& current)
{
    if (ref.size() < 4)
        throw MeasureError("4 REF edges needed, found " + std::to_string(ref.size()));
    double period = (ref.back() - ref.front()) / double(ref.size() - 1);
    auto pairs = pair_edges(ref, fb, period, current.time.back());
    Periods periods;
    for (std::size_t k = 1; k < pairs.size(); ++k) {
        double start = pairs[k].ref - period / 4;
        double stop = start + period;
        if (stop > current.time.back())
            break;
        periods.errors.push_back(pairs[k].error);
        periods.charges.push_back(integral(slice(current, start, stop)));
    }
    return periods;
}

}  // namespace

Figures measure_offset(const std::vector<double>& ref, const std::vector<double>& fb, const Signal& current)
{
    auto [errors, charges] = charge_periods(ref, fb, current);
    if (errors.size() < 3)
        throw MeasureError("3 periods after the first needed, found " + std::to_string(errors.size()));

    double n = double(errors.size());
    double mean_error = 0;
    double mean_charge = 0;
    for (std::size_t k = 0; k < errors.size(); ++k) {
        mean_error += errors[k] / n;
        mean_charge += charges[k] / n;
    }
    double spread = 0;
    double covariance = 0;
    for (std::size_t k = 0; k < errors.size(); ++k) {
        spread += (errors[k] - mean_error) * (errors[k] - mean_error);
        covariance += (errors[k] - mean_error) * (charges[k] - mean_charge);
    }
    if (!(spread > 0))
        throw MeasureError("every period has the same error, so the pump current cannot be found");
    double gain = covariance / spread;
    if (!(gain > 0))
        throw MeasureError("the pump charge does not rise with the error");
    double zero = mean_charge - gain * mean_error;
    return {
        {"offset_ps", -zero / gain * 1e12},
        {"pump_ua", gain * 1e6},
        {"zero_error_fc", zero * 1e15},
    };
}

Figures measure_pulses(const std::vector<double>& ref, const std::vector<double>& fb, const Signal& current)
{
    auto [errors, charges] = charge_periods(ref, fb, current);

    // Edges placed on the same time still differ by the crossing interpolation, so an error under
    // 1 ps counts as none.
    const double none = 1e-12;
    double quiet = 0, charge = 0, error = 0;
    int quiet_count = 0, pulses = 0, side = 0;
    for (std::size_t k = 0; k < errors.size(); ++k) {
        if (std::abs(errors[k]) < none) {
            quiet += charges[k];
            ++quiet_count;
            continue;
        }
        int sign = errors[k] > 0 ? 1 : -1;
        if (side != 0 && sign != side)
            throw MeasureError("the errors of the train change sign");
        side = sign;
        charge += charges[k];
        error += errors[k];
        ++pulses;
    }
    if (quiet_count < 1 || pulses < 3)
        throw MeasureError("a period of no error and 3 periods with an error needed, found " + std::to_string(quiet_count)
                           + " and " + std::to_string(pulses));
    double alone = (charge - pulses * quiet / quiet_count) / error;
    if (!(alone > 0))
        throw MeasureError("the pump charge does not follow the error");
    return {
        {"alone_ua", alone * 1e6},
        {"pulses", double(pulses)},
    };
}

}  // namespace sokmeas
