#pragma once

#include "measure/figures.hpp"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace sokmeas {

struct Kick {
    double time;    // centre of the current pulse
    double charge;  // C, into the plus side of the tank and out of the minus side
};

std::vector<Kick> read_kicks(const std::string& path);

// The same deck run twice on the same steps, once with the kicks and once with them at zero
struct KickRuns {
    Signal kicked;     // plus - minus
    Signal reference;  // plus - minus
    Signal current;    // kick current of the kicked run
};

struct IsfPoint {
    double phase;  // rad after the rising zero crossing of plus - minus
    double gamma;
};

struct Isf {
    std::vector<IsfPoint> points;  // sorted by phase
    Figures figures;
};

Isf measure_isf(const KickRuns& runs, std::vector<Kick> kicks);

// Mean and rms of a periodic function given at sorted phases in [0, 2 pi), linear between them
double periodic_mean(const std::vector<IsfPoint>& points);
double periodic_rms(const std::vector<IsfPoint>& points);
double periodic_value(const std::vector<IsfPoint>& points, double phase);

// Values of each signal at count phases, equally spaced over the first whole cycle of plus - minus
// from a rising zero crossing at or after from
std::vector<std::vector<double>> bias_points(const Signal& difference, const std::vector<Signal>& signals, double from,
                                             int count);

struct NoiseSetup {
    double frequency;    // Hz, oscillation
    double qmax;         // C
    double swing;        // V, differential peak
    double temperature;  // degrees C
    double pushing;      // Hz/A of tail current from a transient, 0 to keep the ISF's own
};

// One point of the cycle: spectra one-sided in A/sqrt(Hz), as ngspice writes them
struct BiasPoint {
    Signal total;                                         // all noise into the tank
    std::vector<std::pair<std::string, Signal>> devices;  // each device's noise from 10 kHz to 1 MHz
    std::map<std::string, double> transfer;               // signed gain from each probe into the tank
};

// A device whose name begins with prefix reaches the tank as the probe does.
struct NoisePath {
    std::string prefix;
    std::string probe;
};

BiasPoint read_bias_point(const std::string& prefix, const std::vector<std::string>& probes);

// The k-th of the points lies at phase 2 pi k / count.
Figures phase_noise(const std::vector<IsfPoint>& isf, const std::vector<BiasPoint>& points, const Signal& coil,
                    const std::vector<NoisePath>& paths, const NoiseSetup& setup);

}  // namespace sokmeas
