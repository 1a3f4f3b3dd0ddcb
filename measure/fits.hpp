#pragma once

#include "measure/figures.hpp"
#include "measure/signal.hpp"
#include "measure/table.hpp"

#include <complex>
#include <string>
#include <vector>

namespace sokmeas {

struct Sweep {
    std::vector<double> vcp;
    std::vector<double> current;  // into the forcing source, positive while the pump sources into VCP
};

struct Response {
    double frequency;
    std::complex<double> vcp;    // volts per ampere into VCP
    std::complex<double> vctrl;  // volts per ampere into VCP
};

Sweep read_sweep(const std::string& path);
std::vector<Response> read_response(const std::string& path);

std::string pump_table(const Sweep& up, const Sweep& down);
Figures measure_hold(const Sweep& sweep);
Figures measure_port(const Signal& voltage, const Signal& current, double from, double step, double settle);
// up_low: the up signal is the active-low gate of the up switch (UPB)
Figures measure_pfd(const Signal& up, const Signal& down, double level, double from, bool up_low);
Figures measure_filter(const std::vector<Response>& sweep);
Figures check_corner(const std::string& folder);

std::string show_figures(const Figures& figures);

// SUBCOMMANDS
// Templates on the option reader, so that it stays private to cli.cpp.

template <class Options>
std::string pump_command(const Options& options)
{
    if (!options.positional.empty())
        throw MeasureError("unexpected argument " + options.positional.front());
    auto up = read_sweep(options.text("up"));
    auto down = read_sweep(options.text("down"));
    return pump_table(up, down);
}

template <class Options>
std::string hold_command(const Options& options)
{
    return show_figures(measure_hold(read_sweep(options.file())));
}

template <class Options>
std::string port_command(const Options& options)
{
    double from = options.number("from");
    double step = options.number("step");
    double settle = options.number("settle");
    WaveTable table(options.file());
    auto voltage = table.signal(options.text("voltage"));
    auto current = table.signal(options.text("current"));
    return show_figures(measure_port(voltage, current, from, step, settle));
}

template <class Options>
std::string pfd_command(const Options& options)
{
    double level = options.number("level");
    double from = options.number("from");
    WaveTable table(options.file());
    auto up = table.signal(options.text("up"));
    auto down = table.signal(options.text("down"));
    return show_figures(measure_pfd(up, down, level, from, options.has("up-low")));
}

template <class Options>
std::string filter_command(const Options& options)
{
    return show_figures(measure_filter(read_response(options.file())));
}

template <class Options>
std::string corner_command(const Options& options)
{
    return show_figures(check_corner(options.file()));
}

}  // namespace sokmeas
