#include "measure/tank.hpp"

#include "measure/signal.hpp"

#include <cmath>
#include <string>
#include <vector>

namespace sokmeas {

namespace {

void check_window(const Signal& plus, const Signal& minus, double from, double to)
{
    if (plus.time != minus.time)
        throw MeasureError("the two sides of the tank are not on one time grid");
    if (!(to > from))
        throw MeasureError("--to must be after --from");
}

std::vector<double> zero_crossings(const Signal& plus, const Signal& minus, Slope slope, double from, double to)
{
    Signal difference = plus;
    for (std::size_t i = 0; i < plus.value.size(); ++i)
        difference.value[i] = plus.value[i] - minus.value[i];
    auto found = crossings_between(difference, 0, slope, from, to);
    if (found.size() < 3)
        throw MeasureError("3 zero crossings of the tank needed between --from and --to, found "
                           + std::to_string(found.size()));
    return found;
}

}  // namespace

Figures measure_tank(const Signal& plus, const Signal& minus, double from, double to)
{
    check_window(plus, minus, from, to);
    Signal difference = plus;
    Signal common = plus;
    for (std::size_t i = 0; i < plus.value.size(); ++i) {
        difference.value[i] = plus.value[i] - minus.value[i];
        common.value[i] = (plus.value[i] + minus.value[i]) / 2;
    }

    // Whole cycles only, so the common mode and the swing carry no part-cycle error
    auto rising = zero_crossings(plus, minus, Slope::rising, from, to);
    double start = rising.front();
    double stop = rising.back();
    double frequency = double(rising.size() - 1) / (stop - start);

    return {
        {"freq_hz", frequency},
        {"common_mode_v", integral(slice(common, start, stop)) / (stop - start)},
        {"swing_v", tone(difference, start, stop, frequency).amplitude},
    };
}

Figures measure_phase(const Signal& plus, const Signal& minus, const Signal& signal, double from, double to)
{
    check_window(plus, minus, from, to);
    if (signal.time != plus.time)
        throw MeasureError("the signal and the tank are not on one time grid");

    auto falling = zero_crossings(plus, minus, Slope::falling, from, to);
    double sum = 0;
    for (double time : falling)
        sum += value_at(signal, time);
    double start = falling.front();
    double stop = falling.back();
    return {
        {"phase_v", sum / double(falling.size())},
        {"mean_v", integral(slice(signal, start, stop)) / (stop - start)},
    };
}

}  // namespace sokmeas
