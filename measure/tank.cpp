#include "measure/tank.hpp"

#include "measure/signal.hpp"

#include <cmath>
#include <string>

namespace sokmeas {

Figures measure_tank(const Signal& plus, const Signal& minus, double from, double to)
{
    if (plus.time != minus.time)
        throw MeasureError("the two sides of the tank are not on one time grid");
    if (!(to > from))
        throw MeasureError("--to must be after --from");

    Signal difference = plus;
    Signal common = plus;
    for (std::size_t i = 0; i < plus.value.size(); ++i) {
        difference.value[i] = plus.value[i] - minus.value[i];
        common.value[i] = (plus.value[i] + minus.value[i]) / 2;
    }

    // Whole cycles only, so the common mode and the swing carry no part-cycle error
    auto rising = crossings(difference, 0, Slope::rising, from);
    while (!rising.empty() && rising.back() > to)
        rising.pop_back();
    if (rising.size() < 3)
        throw MeasureError("3 rising zero crossings needed between --from and --to, found "
                           + std::to_string(rising.size()));
    double start = rising.front();
    double stop = rising.back();
    double frequency = double(rising.size() - 1) / (stop - start);

    return {
        {"freq_hz", frequency},
        {"common_mode_v", integral(slice(common, start, stop)) / (stop - start)},
        {"swing_v", tone(difference, start, stop, frequency).amplitude},
    };
}

}  // namespace sokmeas
