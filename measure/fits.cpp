#include "measure/fits.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <numeric>
#include <set>
#include <sstream>

namespace sokmeas {

namespace {

constexpr double pi = 3.14159265358979323846;

std::ifstream open_file(const std::string& path)
{
    std::ifstream in(path);
    if (!in || std::filesystem::is_directory(path))
        throw MeasureError("cannot open " + path);
    return in;
}

std::string where(const std::string& path, std::size_t line)
{
    return path + " line " + std::to_string(line) + ": ";
}

double number_at(const std::string& word, const std::string& path, std::size_t line)
{
    auto value = to_number(word);
    if (!value)
        throw MeasureError(where(path, line) + "bad number " + word);
    return *value;
}

// Columns picked by name from a table with one header line, as ngspice's wrdata writes it
std::vector<std::vector<double>> read_named(const std::string& path, const std::vector<std::string>& names)
{
    auto in = open_file(path);
    std::string line;
    std::vector<std::string> header;
    std::size_t number = 0;
    while (header.empty() && std::getline(in, line)) {
        ++number;
        header = words_of(line);
    }
    if (header.empty())
        throw MeasureError(path + " is empty");

    std::vector<std::size_t> picked;
    for (const auto& name : names) {
        auto found = std::find(header.begin(), header.end(), name);
        if (found == header.end())
            throw MeasureError("no column " + name + " in " + path);
        picked.push_back(found - header.begin());
    }

    std::vector<std::vector<double>> columns(names.size());
    while (std::getline(in, line)) {
        ++number;
        auto words = words_of(line);
        if (words.empty())
            continue;
        if (words.size() != header.size())
            throw MeasureError(where(path, number) + std::to_string(words.size()) + " fields where the header has "
                               + std::to_string(header.size()));
        for (std::size_t i = 0; i < picked.size(); ++i)
            columns[i].push_back(number_at(words[picked[i]], path, number));
    }
    if (columns.front().empty())
        throw MeasureError(path + " has no data rows");
    return columns;
}

double mean_over(const Signal& signal, double start, double stop)
{
    return integral(slice(signal, start, stop)) / (stop - start);
}

// Solves a small dense system by Gaussian elimination with partial pivoting.
template <std::size_t N>
std::array<double, N> solve(std::array<std::array<double, N>, N> matrix, std::array<double, N> right)
{
    for (std::size_t column = 0; column < N; ++column) {
        std::size_t pivot = column;
        for (std::size_t row = column + 1; row < N; ++row)
            if (std::abs(matrix[row][column]) > std::abs(matrix[pivot][column]))
                pivot = row;
        if (matrix[pivot][column] == 0)
            throw MeasureError("the filter fit is singular");
        std::swap(matrix[pivot], matrix[column]);
        std::swap(right[pivot], right[column]);
        for (std::size_t row = column + 1; row < N; ++row) {
            double factor = matrix[row][column] / matrix[column][column];
            for (std::size_t k = column; k < N; ++k)
                matrix[row][k] -= factor * matrix[column][k];
            right[row] -= factor * right[column];
        }
    }
    std::array<double, N> solution{};
    for (std::size_t row = N; row-- > 0;) {
        double sum = right[row];
        for (std::size_t k = row + 1; k < N; ++k)
            sum -= matrix[row][k] * solution[k];
        solution[row] = sum / matrix[row][row];
    }
    return solution;
}

struct Filter {
    double c1, c2, c3, tau2, tau3;
    double cost;

    std::complex<double> admittance(double omega) const
    {
        std::complex<double> s(0, omega);
        return s * c1 + s * c2 / (1.0 + s * tau2) + s * c3 / (1.0 + s * tau3);
    }
};

// Best C1, C2 and C3 for the given time constants, by linear least squares on the admittance
// relative to its size
Filter fit_capacitors(const std::vector<Response>& sweep, double tau2, double tau3)
{
    using Row = std::array<double, 3>;
    std::vector<std::pair<Row, double>> equations;
    for (const auto& point : sweep) {
        double omega = 2 * pi * point.frequency;
        auto y = 1.0 / point.vcp;
        double weight = 1 / std::abs(y);
        double a2 = 1 / (1 + omega * omega * tau2 * tau2);
        double a3 = 1 / (1 + omega * omega * tau3 * tau3);
        equations.push_back({{weight * omega, weight * omega * a2, weight * omega * a3}, weight * y.imag()});
        equations.push_back({{0, weight * omega * omega * tau2 * a2, weight * omega * omega * tau3 * a3}, weight * y.real()});
    }

    // Columns are scaled to unit length, since farads and their products differ by many decades.
    Row scale{};
    for (const auto& [row, value] : equations)
        for (std::size_t j = 0; j < 3; ++j)
            scale[j] += row[j] * row[j];
    for (auto& size : scale) {
        if (size == 0)
            throw MeasureError("the filter fit is singular");
        size = std::sqrt(size);
    }

    std::array<Row, 3> normal{};
    Row right{};
    for (const auto& [row, value] : equations)
        for (std::size_t i = 0; i < 3; ++i) {
            right[i] += row[i] / scale[i] * value;
            for (std::size_t j = 0; j < 3; ++j)
                normal[i][j] += row[i] / scale[i] * row[j] / scale[j];
        }
    auto x = solve(normal, right);

    Filter filter{x[0] / scale[0], x[1] / scale[1], x[2] / scale[2], tau2, tau3, 0};
    for (const auto& point : sweep) {
        auto y = 1.0 / point.vcp;
        filter.cost += std::norm((filter.admittance(2 * pi * point.frequency) - y) / std::abs(y));
    }
    return filter;
}

}  // namespace

std::string show_figures(const Figures& figures)
{
    std::string text;
    for (const auto& item : figures) {
        if (!std::isfinite(item.value))
            throw MeasureError(item.name + " is not finite");
        char value[32];
        std::snprintf(value, sizeof value, "%.10g", item.value);
        text += item.name + " = " + value + "\n";
    }
    return text;
}

// INPUTS

Sweep read_sweep(const std::string& path)
{
    auto columns = read_named(path, {"vcp_v", "current_a"});
    return {columns[0], columns[1]};
}

std::vector<Response> read_response(const std::string& path)
{
    auto columns = read_named(path, {"frequency_hz", "vcp_re", "vcp_im", "vctrl_re", "vctrl_im"});
    std::vector<Response> sweep;
    for (std::size_t i = 0; i < columns[0].size(); ++i)
        sweep.push_back({columns[0][i], {columns[1][i], columns[2][i]}, {columns[3][i], columns[4][i]}});
    return sweep;
}

// PUMP

std::string pump_table(const Sweep& up, const Sweep& down)
{
    if (up.vcp.size() < 2)
        throw MeasureError("2 VCP points needed, found " + std::to_string(up.vcp.size()));
    if (up.vcp != down.vcp)
        throw MeasureError("the up and down sweeps do not share their VCP points");

    std::string text = "# vcp_v up_a down_a\n";
    for (std::size_t i = 0; i < up.vcp.size(); ++i) {
        if (i > 0 && !(up.vcp[i] > up.vcp[i - 1]))
            throw MeasureError("VCP does not rise at " + show(up.vcp[i]) + " V");
        // The up source drives current into the forcing source, the down source draws it out.
        if (!(up.current[i] > 0))
            throw MeasureError("the up run does not source current at " + show(up.vcp[i]) + " V");
        if (!(down.current[i] < 0))
            throw MeasureError("the down run does not sink current at " + show(up.vcp[i]) + " V");
        char row[96];
        std::snprintf(row, sizeof row, "%.6g %.10g %.10g\n", up.vcp[i], up.current[i], -down.current[i]);
        text += row;
    }
    return text;
}

Figures measure_hold(const Sweep& sweep)
{
    if (sweep.vcp.size() < 2)
        throw MeasureError("2 VCP points needed, found " + std::to_string(sweep.vcp.size()));
    double dv = sweep.vcp.back() - sweep.vcp.front();
    double di = sweep.current.back() - sweep.current.front();
    if (dv == 0)
        throw MeasureError("the sweep does not move VCP");
    // Current into the source falls as VCP rises above the hold voltage.
    double resistance = -dv / di;
    if (!(resistance > 0) || !std::isfinite(resistance))
        throw MeasureError("the current does not fall as VCP rises, so HOLD does not pull VCP back");
    return {{"hold_ohm", resistance}};
}

// OSCILLATOR CONTROL PORT

Figures measure_port(const Signal& voltage, const Signal& current, double from, double step, double settle)
{
    if (!(settle > 0) || !(step > from))
        throw MeasureError("--from, --step and --settle must give a window before the step and a settling time after it");
    double end = voltage.time.back();
    if (!(step + settle < end))
        throw MeasureError("the run ends before the step has settled");

    // Charge into the port, from the source current (negative while the source delivers)
    Signal charge{current.time, std::vector<double>(current.time.size(), 0)};
    for (std::size_t i = 1; i < current.time.size(); ++i)
        charge.value[i] = charge.value[i - 1]
                          - (current.time[i] - current.time[i - 1]) * (current.value[i] + current.value[i - 1]) / 2;

    double dv = mean_over(voltage, step + settle, end) - mean_over(voltage, from, step);
    double dq = mean_over(charge, step + settle, end) - mean_over(charge, from, step);
    if (std::abs(dv) < 1e-3)
        throw MeasureError("the control voltage moves by less than 1 mV across the step");
    double capacitance = dq / dv;
    if (!(capacitance > 0))
        throw MeasureError("the port takes charge of the wrong sign across the step");
    return {{"cport_f", capacitance}};
}

// PFD OVERLAP AND SKEW

Figures measure_pfd(const Signal& up, const Signal& down, double level, double from, bool up_low)
{
    auto up_on = crossings(up, level, up_low ? Slope::falling : Slope::rising, from);
    auto up_off = crossings(up, level, up_low ? Slope::rising : Slope::falling, from);
    auto down_on = crossings(down, level, Slope::rising, from);
    auto down_off = crossings(down, level, Slope::falling, from);
    if (down_on.empty())
        throw MeasureError("DN never turns on after " + show(from) + " s");

    auto next = [](const std::vector<double>& edges, double time) {
        return std::upper_bound(edges.begin(), edges.end(), time);
    };

    double overlap_sum = 0;
    double skew_sum = 0;
    int cycles = 0;
    for (double on : up_on) {
        auto off = next(up_off, on);
        auto nearest = std::min_element(down_on.begin(), down_on.end(),
                                        [&](double a, double b) { return std::abs(a - on) < std::abs(b - on); });
        auto down_end = next(down_off, *nearest);
        if (off == up_off.end() || down_end == down_off.end())
            break;
        double overlap = std::min(*off, *down_end) - std::max(on, *nearest);
        if (!(overlap > 0))
            throw MeasureError("UP on at " + show(on) + " s and DN on at " + show(*nearest) + " s are never both on");
        overlap_sum += overlap;
        skew_sum += *nearest - on;
        ++cycles;
    }
    if (cycles < 2)
        throw MeasureError("2 cycles with UP and DN both on needed, found " + std::to_string(cycles));
    return {{"reset_s", overlap_sum / cycles}, {"skew_s", skew_sum / cycles}, {"cycles", double(cycles)}};
}

// LOOP FILTER

Figures measure_filter(const std::vector<Response>& sweep)
{
    if (sweep.size() < 10)
        throw MeasureError("10 frequencies needed, found " + std::to_string(sweep.size()));
    for (const auto& point : sweep)
        if (!(point.frequency > 0) || std::abs(point.vcp) == 0 || std::abs(point.vctrl) == 0)
            throw MeasureError("the response at " + show(point.frequency) + " Hz is empty");

    // R3 C3 from the transfer VCTRL/VCP = 1/(1 + s R3 C3), fitted relative to its size
    double numerator = 0;
    double denominator = 0;
    for (const auto& point : sweep) {
        double omega = 2 * pi * point.frequency;
        auto inverse = point.vcp / point.vctrl;
        double weight = 1 / std::norm(inverse);
        numerator += weight * omega * inverse.imag();
        denominator += weight * omega * omega;
    }
    double tau3 = numerator / denominator;
    if (!(tau3 > 0))
        throw MeasureError("VCTRL does not lag VCP, so the sweep holds no R3 C3 pole");

    // R2 C2 by a scan over decades and a golden-section search around the best point
    double lowest = std::log(1e-11);
    double highest = std::log(1e-2);
    const int points = 400;
    auto cost = [&](double log_tau) { return fit_capacitors(sweep, std::exp(log_tau), tau3).cost; };
    int best = 0;
    double best_cost = cost(lowest);
    for (int k = 1; k <= points; ++k) {
        double value = cost(lowest + (highest - lowest) * k / points);
        if (value < best_cost) {
            best_cost = value;
            best = k;
        }
    }
    double step = (highest - lowest) / points;
    double left = lowest + step * std::max(best - 1, 0);
    double right = lowest + step * std::min(best + 1, points);
    const double golden = (std::sqrt(5.0) - 1) / 2;
    for (int iteration = 0; iteration < 100 && right - left > 1e-12; ++iteration) {
        double a = right - golden * (right - left);
        double b = left + golden * (right - left);
        if (cost(a) < cost(b))
            right = b;
        else
            left = a;
    }
    auto filter = fit_capacitors(sweep, std::exp((left + right) / 2), tau3);
    if (!(filter.c1 > 0 && filter.c2 > 0 && filter.c3 > 0))
        throw MeasureError("the sweep does not fit the filter topology with positive capacitors");

    // Largest error of the fitted impedance and transfer
    double error = 0;
    for (const auto& point : sweep) {
        double omega = 2 * pi * point.frequency;
        auto z = 1.0 / filter.admittance(omega);
        auto t = z / (1.0 + std::complex<double>(0, omega * filter.tau3));
        error = std::max({error, std::abs(z - point.vcp) / std::abs(point.vcp),
                          std::abs(t - point.vctrl) / std::abs(point.vctrl)});
    }
    if (error > 0.05)
        throw MeasureError("the fitted filter is " + show(error * 100) + " % off the sweep, so the topology does not hold");

    return {
        {"r2_ohm", filter.tau2 / filter.c2},
        {"c1_f", filter.c1},
        {"c2_f", filter.c2},
        {"r3_ohm", filter.tau3 / filter.c3},
        {"c3_f", filter.c3},
        {"fit_error_pct", error * 100},
    };
}

// CORNER TABLES

Figures check_corner(const std::string& folder)
{
    auto rows_of = [](const std::string& path, std::size_t fields) {
        auto in = open_file(path);
        std::vector<std::pair<std::size_t, std::vector<double>>> rows;
        std::string line;
        for (std::size_t number = 1; std::getline(in, line); ++number) {
            auto words = words_of(line);
            if (words.empty() || words.front().front() == '#')
                continue;
            if (words.size() != fields)
                throw MeasureError(where(path, number) + std::to_string(words.size()) + " fields where "
                                   + std::to_string(fields) + " are expected");
            std::vector<double> row;
            for (const auto& word : words)
                row.push_back(number_at(word, path, number));
            rows.emplace_back(number, row);
        }
        return rows;
    };

    // Tuning: frequency rising within a code, one code at least with two control voltages or more.
    // A code may be left out, or have its VDD/2 row only, which the model shapes from a neighbour.
    auto tuning_path = folder + "/tuning.txt";
    auto tuning = rows_of(tuning_path, 3);
    std::map<int, std::vector<std::pair<std::size_t, std::vector<double>>>> codes;
    for (const auto& entry : tuning) {
        double code = entry.second[0];
        if (code != std::floor(code) || code < 0 || code > 15)
            throw MeasureError(where(tuning_path, entry.first) + "code " + show(code) + " is not 0 to 15");
        codes[int(code)].push_back(entry);
    }
    bool curve = false;
    for (auto& [code, rows] : codes) {
        std::stable_sort(rows.begin(), rows.end(),
                         [](const auto& a, const auto& b) { return a.second[1] < b.second[1]; });
        for (std::size_t i = 1; i < rows.size(); ++i)
            if (!(rows[i].second[1] > rows[i - 1].second[1]) || !(rows[i].second[2] > rows[i - 1].second[2]))
                throw MeasureError(where(tuning_path, rows[i].first) + "code " + std::to_string(code)
                                   + " does not rise strictly with vctrl_v");
        curve = curve || rows.size() >= 2;
    }
    if (!curve)
        throw MeasureError(tuning_path + ": no code has two rows or more");

    // Pump: positive magnitudes against a rising VCP
    auto pump_path = folder + "/pump.txt";
    auto pump = rows_of(pump_path, 3);
    if (pump.size() < 2)
        throw MeasureError(pump_path + " has fewer than two rows");
    for (std::size_t i = 0; i < pump.size(); ++i) {
        const auto& [number, row] = pump[i];
        if (i > 0 && !(row[0] > pump[i - 1].second[0]))
            throw MeasureError(where(pump_path, number) + "vcp_v does not rise");
        if (!(row[1] > 0 && row[2] > 0))
            throw MeasureError(where(pump_path, number) + "a current magnitude is not positive");
    }

    // Loop values: each name exactly once, the pulsed pump currents all three or none
    const std::set<std::string> names{"fref_hz", "n", "vdd_v", "r2_ohm", "c1_f", "c2_f",
                                      "r3_ohm", "c3_f", "reset_s", "skew_s", "hold_ohm"};
    const std::set<std::string> pulsed{"alone_vcp_v", "up_alone_a", "down_alone_a"};
    auto loop_path = folder + "/loop.txt";
    auto in = open_file(loop_path);
    std::set<std::string> seen;
    std::string line;
    for (std::size_t number = 1; std::getline(in, line); ++number) {
        auto words = words_of(line);
        if (words.empty() || words.front().front() == '#')
            continue;
        if (words.size() != 3 || words[1] != "=")
            throw MeasureError(where(loop_path, number) + "name = value expected");
        if (!names.count(words[0]) && !pulsed.count(words[0]))
            throw MeasureError(where(loop_path, number) + "unknown name " + words[0]);
        if (!seen.insert(words[0]).second)
            throw MeasureError(where(loop_path, number) + words[0] + " is given twice");
        number_at(words[2], loop_path, number);
    }
    for (const auto& name : names)
        if (!seen.count(name))
            throw MeasureError(loop_path + ": " + name + " is missing");
    std::size_t given = 0;
    for (const auto& name : pulsed)
        given += seen.count(name);
    if (given != 0 && given != pulsed.size())
        throw MeasureError(loop_path + ": alone_vcp_v, up_alone_a and down_alone_a go together");

    return {{"codes", double(codes.size())}, {"tuning_rows", double(tuning.size())}, {"pump_rows", double(pump.size())}};
}

}  // namespace sokmeas
