#include "check.hpp"

#include "measure/figures.hpp"

#include <algorithm>
#include <cmath>

using namespace sokmeas;

namespace {

struct Code {
    double low;     // f(0.4 V)
    double middle;  // f(0.9 V)
    double high;    // f(1.4 V)
};

// Code c spans 4.40 GHz - 40 MHz * c plus 100 MHz, so every adjacent overlap is 60 MHz. Code 11
// holds 4.01 GHz at 0.9 V with 160 MHz/V below and 240 MHz/V above.
std::vector<Code> bank()
{
    std::vector<Code> codes;
    for (int c = 0; c < 16; ++c) {
        double low = 4.40e9 - 40e6 * c;
        codes.push_back({low, low + 50e6, low + 100e6});
    }
    codes[11] = {4.01e9 - 80e6, 4.01e9, 4.01e9 + 120e6};
    return codes;
}

Rows rows_of(const std::vector<Code>& codes)
{
    Rows rows;
    for (int c = 15; c >= 0; --c) {
        rows.push_back({double(c), 1.4, codes[c].high});
        rows.push_back({double(c), 0.4, codes[c].low});
        rows.push_back({double(c), 0.9, codes[c].middle});
    }
    return rows;
}

}  // namespace

void test_tuning()
{
    auto figures = measure_tuning(rows_of(bank()), 1.8, 4.0e9, 40e6);
    check::near(figure(figures, "fmin_ghz"), 3.80, 1e-9, "fmin_ghz");
    check::near(figure(figures, "fmax_ghz"), 4.50, 1e-9, "fmax_ghz");
    check::near(figure(figures, "overlap_mhz"), 60, 1e-6, "even overlap_mhz");
    check::near(figure(figures, "code"), 11, 0, "code");
    check::near(figure(figures, "vctrl_lock_v"), 0.9 - 10e6 / 160e6, 1e-9, "vctrl_lock_v");
    check::near(figure(figures, "kvco_low_mhz_v"), 160, 1e-6, "kvco_low_mhz_v");
    check::near(figure(figures, "kvco_high_mhz_v"), 240, 1e-6, "kvco_high_mhz_v");

    // Smallest overlap at each end
    auto first_pair = bank();
    first_pair[1].high -= 25e6;
    first_pair[1].middle -= 12.5e6;
    check::near(figure(measure_tuning(rows_of(first_pair), 1.8, 4.0e9, 40e6), "overlap_mhz"), 35, 1e-6,
                "overlap at codes 0 and 1");
    auto last_pair = bank();
    last_pair[15].high -= 25e6;
    last_pair[15].middle -= 12.5e6;
    check::near(figure(measure_tuning(rows_of(last_pair), 1.8, 4.0e9, 40e6), "overlap_mhz"), 35, 1e-6,
                "overlap at codes 14 and 15");
    auto gap = bank();
    gap[15].high -= 80e6;
    gap[15].middle -= 40e6;
    check::near(figure(measure_tuning(rows_of(gap), 1.8, 4.0e9, 40e6), "overlap_mhz"), -20, 1e-6, "gap");

    // Landing on a row, 120 MHz/V below it and 160 MHz/V above
    auto extra = rows_of(bank());
    extra.push_back({11, 0.65, 3.97e9});
    for (auto& row : extra)
        if (row[0] == 11 && row[1] == 0.4)
            row[2] = 3.97e9 - 0.25 * 120e6;
    check::near(figure(measure_tuning(extra, 1.8, 4.0e9, 40e6), "kvco_low_mhz_v"), 140, 1e-6, "landing on a row");

    // Failures
    auto falling = bank();
    falling[6].high = falling[6].middle - 1e6;
    check::fails([&] { measure_tuning(rows_of(falling), 1.8, 4.0e9, 40e6); }, "falling curve");

    auto missing = rows_of(bank());
    missing.erase(std::remove_if(missing.begin(), missing.end(), [](auto& row) { return row[0] == 5 && row[1] == 0.9; }),
                  missing.end());
    check::fails([&] { measure_tuning(missing, 1.8, 4.0e9, 40e6); }, "no vdd/2 row");

    auto no_code = rows_of(bank());
    no_code.resize(no_code.size() - 3);
    check::fails([&] { measure_tuning(no_code, 1.8, 4.0e9, 40e6); }, "code 0 missing");
    check::fails([] { measure_tuning(rows_of(bank()), 1.8, 4.0e9, 150e6); }, "landing beyond the rows");
}

// Window ends only, as the vco bench runs them
void test_bank()
{
    auto ends = [](const std::vector<Code>& codes) {
        Rows rows;
        for (const auto& row : rows_of(codes))
            if (row[1] != 0.9)
                rows.push_back(row);
        return rows;
    };
    auto figures = measure_bank(ends(bank()), 1.8);
    check::near(figure(figures, "fmin_ghz"), 3.80, 1e-9, "bank fmin_ghz");
    check::near(figure(figures, "fmax_ghz"), 4.50, 1e-9, "bank fmax_ghz");
    check::near(figure(figures, "overlap_mhz"), 60, 1e-6, "bank even overlap_mhz");
    check::that(figures.size() == 3, "bank figures only");
    check::near(figure(measure_bank(rows_of(bank()), 1.8), "overlap_mhz"), 60, 1e-6, "bank with rows at vdd/2");

    // Extremes and smallest overlap away from the ends of the bank
    auto spread = bank();
    spread[3].low = 3.70e9;
    spread[9].high = 4.61e9;
    spread[5].high -= 25e6;
    auto spread_figures = measure_bank(ends(spread), 1.8);
    check::near(figure(spread_figures, "fmin_ghz"), 3.70, 1e-9, "bank fmin_ghz at code 3");
    check::near(figure(spread_figures, "fmax_ghz"), 4.61, 1e-9, "bank fmax_ghz at code 9");
    check::near(figure(spread_figures, "overlap_mhz"), 35, 1e-6, "bank overlap at codes 4 and 5");
    auto gap = bank();
    gap[0].low += 80e6;
    check::near(figure(measure_bank(ends(gap), 1.8), "overlap_mhz"), -20, 1e-6, "bank gap at codes 0 and 1");

    // Another supply moves the top row
    Rows low_supply;
    for (auto row : ends(bank())) {
        if (row[1] == 1.4)
            row[1] = 1.22;
        low_supply.push_back(row);
    }
    check::near(figure(measure_bank(low_supply, 1.62), "fmax_ghz"), 4.50, 1e-9, "bank top at vdd 1.62");
    check::fails([&] { measure_bank(low_supply, 1.8); }, "bank with no row at vdd - 0.4 V");

    // Failures
    auto falling = bank();
    falling[6].high = falling[6].low - 1e6;
    check::fails([&] { measure_bank(ends(falling), 1.8); }, "bank falling curve");
    auto one_end = ends(bank());
    one_end.erase(std::remove_if(one_end.begin(), one_end.end(), [](auto& row) { return row[0] == 5 && row[1] == 0.4; }),
                  one_end.end());
    check::fails([&] { measure_bank(one_end, 1.8); }, "bank code 5 on one row");
    auto no_bottom = rows_of(bank());
    for (auto& row : no_bottom)
        if (row[0] == 7 && row[1] == 0.4)
            row[1] = 0.5;
    check::fails([&] { measure_bank(no_bottom, 1.8); }, "bank code 7 with no row at 0.4 V");
    auto no_code = ends(bank());
    no_code.resize(no_code.size() - 2);
    check::fails([&] { measure_bank(no_code, 1.8); }, "bank code 0 missing");
    auto code_16 = ends(bank());
    code_16.push_back({16, 0.4, 3.7e9});
    check::fails([&] { measure_bank(code_16, 1.8); }, "bank code 16");
    check::fails([] { measure_bank({}, 1.8); }, "bank with no rows");
    check::fails([&] { measure_tuning(ends(bank()), 1.8, 4.0e9, 40e6); }, "search with no vdd/2 rows");
}

void test_solve()
{
    const Rows rising{{0.9, 4.0e9}, {0.4, 3.9e9}, {1.4, 4.2e9}};
    check::near(figure(measure_solve(rising, 4.05e9), "vctrl_v"), 1.025, 1e-9, "inside");
    check::near(figure(measure_solve(rising, 3.95e9), "vctrl_v"), 0.65, 1e-9, "lower segment");
    check::near(figure(measure_solve(rising, 4.25e9), "vctrl_v"), 1.525, 1e-9, "above the table");
    check::near(figure(measure_solve(rising, 3.88e9), "vctrl_v"), 0.3, 1e-9, "below the table");

    const Rows falling{{0.4, 4.2e9}, {0.9, 4.0e9}, {1.4, 3.9e9}};
    check::near(figure(measure_solve(falling, 4.1e9), "vctrl_v"), 0.65, 1e-9, "falling table");

    check::fails([&] { measure_solve(rising, 4.4e9); }, "0.5 V beyond the table");
    check::fails([] { measure_solve({{0.4, 3.9e9}, {0.9, 4.1e9}, {1.4, 4.0e9}}, 4.0e9); }, "not monotonic");
    check::fails([] { measure_solve({{0.4, 3.9e9}}, 4.0e9); }, "one row");
}
