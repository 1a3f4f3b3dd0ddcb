#include "measure/offset.hpp"

#include "measure/signal.hpp"

#include <cmath>
#include <string>

namespace sokmeas {

Figures measure_offset(const std::vector<double>& ref, const std::vector<double>& fb, const Signal& current)
{
    if (ref.size() < 4)
        throw MeasureError("4 REF edges needed, found " + std::to_string(ref.size()));
    double period = (ref.back() - ref.front()) / double(ref.size() - 1);
    auto pairs = pair_edges(ref, fb, period, current.time.back());

    // Each period runs from a quarter period before its REF edge, well clear of both pulses.
    std::vector<double> errors;
    std::vector<double> charges;
    for (std::size_t k = 1; k < pairs.size(); ++k) {
        double start = pairs[k].ref - period / 4;
        double stop = start + period;
        if (stop > current.time.back())
            break;
        errors.push_back(pairs[k].error);
        charges.push_back(integral(slice(current, start, stop)));
    }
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

}  // namespace sokmeas
