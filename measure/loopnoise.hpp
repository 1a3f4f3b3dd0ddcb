#pragma once

#include "measure/figures.hpp"
#include "measure/fits.hpp"
#include "measure/signal.hpp"
#include "measure/table.hpp"

#include <string>
#include <vector>

namespace sokmeas {

// A table as ngspice's wrdata writes it for a noise or AC run: the first column is the frequency,
// which must increase.
struct Curve {
    std::vector<double> x;
    std::vector<double> y;
};

Curve read_sweep_column(const std::string& path, const std::string& column);

// Densities in units per root hertz, as ngspice's noise analysis gives them, squared into a PSD
Curve squared(const Curve& density);

// White level and flicker corner of S(f) = white * (1 + corner / f), fitted over [from, to], and with an
// on time (s) per reference period, the same for the pulsed output (see sampled_pump_noise)
Figures measure_pump_noise(const Curve& psd, double from, double to, double on = 0, double fref = 0);
Figures sampled_pump_noise(const Curve& psd, double white, double corner, double on, double fref);

// The PSD rows between from and to, checked for range and density of points
std::string density_rows(const Curve& psd, double from, double to, double per_decade);

// Integral of a one-sided PSD over [from, to], a power law between points
double band_power(const Curve& psd, double from, double to);

// Mean slope (V/s) of the edges of one direction that cross level between start and stop, taken
// between the crossings of level - swing / 2 and level + swing / 2 around each edge
double edge_slope(const Signal& signal, double level, double swing, Slope slope, double start, double stop);

// Capacitance at a node from a noise run whose input is a current probe at that node: the output
// over the input density is the node's impedance, taken as that of a capacitor at the highest frequency

double node_capacitance(const std::string& path);

struct Stage {
    std::string name;
    std::string noise;   // the stage's noise run, with inoise_spectrum and onoise_spectrum
    std::string signal;  // the stage output in the transient
    Slope slope;         // direction of the timed edge at the output
};

Stage parse_stage(const std::string& text);

struct EdgeSetup {
    double vdd;
    double start;      // transient window for the slopes
    double stop;
    double band_from;  // white noise band
    double band_to;
};

// rms timing noise of each stage and their root sum of squares as edge_jitter_s
Figures measure_edge_noise(const std::string& wave, const std::vector<Stage>& stages, const EdgeSetup& setup);

// SUBCOMMANDS
// Templates on the option reader, so that it stays private to cli.cpp.

template <class Options>
std::string pumpnoise_command(const Options& options)
{
    auto psd = squared(read_sweep_column(options.file(), options.text("column")));
    if (options.has("on") != options.has("fref"))
        throw MeasureError("give --on and --fref together");
    double on = options.has("on") ? options.number("on") : 0;
    double fref = options.has("fref") ? options.number("fref") : 0;
    return show_figures(measure_pump_noise(psd, options.number("from"), options.number("to"), on, fref));
}

template <class Options>
std::string density_command(const Options& options)
{
    auto psd = squared(read_sweep_column(options.file(), options.text("column")));
    return density_rows(psd, options.number("from"), options.number("to"), options.number("per-decade"));
}

template <class Options>
std::string edgenoise_command(const Options& options)
{
    std::vector<Stage> stages;
    for (const auto& text : options.texts("stage"))
        stages.push_back(parse_stage(text));
    EdgeSetup setup{options.number("vdd"), options.number("from"), options.number("to"), options.number("band-from"),
                    options.number("band-to")};
    return show_figures(measure_edge_noise(options.file(), stages, setup));
}

}  // namespace sokmeas
