// Clock and loop measurements on ngspice waveforms
#pragma once

#include <limits>
#include <vector>

#include "waveform.h"

namespace bowra {

enum class Edge { rising, falling };

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();
};

struct Stats {
    double mean = 0;
    double min = 0;
    double max = 0;
    size_t count = 0;
};

struct Sample {
    double time;
    double value;
};

// Settled means in band from settle_time on, the whole hold span included.
struct Settling {
    bool settled = false;
    double settle_time = 0;  // first sample from which the sequence stays in band
    double final_value = 0;
    double hold_pp = 0;
};

struct Spur {
    double dbc = 0;
    double clock_hz = 0;
    double deviation_s = 0;  // amplitude of the edge time deviation at the offset
    size_t edges = 0;
};

struct Jitter {
    double rms = 0;
    double pp = 0;
};

std::vector<double> crossings(const Signal& signal, double threshold, Edge edge);
std::vector<double> in_window(const std::vector<double>& times, Window window);
void check_window(const Signal& signal, Window window);

Stats period_stats(const Signal& signal, double threshold, Window window);
Stats duty_cycle(const Signal& signal, double threshold, Window window);

std::vector<Sample> phase_error(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges);
Settling settling(const std::vector<Sample>& sequence, double tolerance, double hold_span);

Spur reference_spur(const std::vector<double>& edges, double offset_hz);
Jitter period_jitter(const std::vector<double>& edges);

double average(const Signal& signal, Window window);

// First high pulse in the window against half the mean period of the pulses after it
double first_pulse_fraction(const Signal& signal, double threshold, Window window);

// Last high pulse in the window against half the mean period of the four before it
double last_pulse_fraction(const Signal& signal, double threshold, Window window);

// RMS of (model - measured) over RMS of measured, pairing samples by index, up to and including time until
double step_error(const std::vector<Sample>& measured, const std::vector<Sample>& model, double until);

}  // namespace bowra
