// Model runs behind the bowra-model commands
#pragma once

#include <cstdint>
#include <vector>

#include "linear.h"
#include "loop.h"
#include "parameters.h"

namespace bowra {

struct RunSettings {
    int divide = 10;
    double start_phase = 0;     // ring phase at time 0, in cycles
    std::uint64_t seed = 1;
    int forced_code = -1;       // written with force_code when 0 to 7
    int forced_band = -1;       // written with force_band when 0 to 15, the trim still runs
    double timeout = 12e-6;     // from reset release
    double hold = 1.5e-6;       // run on after lock rises
    double settle_tolerance = 10e-12;
};

struct CalibrationResult {
    int divide = 10;
    double start_phase = 0;
    unsigned band = 0;
    unsigned code = 0;
    unsigned gain = 0;
    bool cal_fail = false;
    bool trim_sat = false;
    bool closed = false;
    bool locked = false;
    double lock_time = -1;  // lock flag and phase error settled, from reset release
    double vctrl = 0;       // at the end of the run
    double span = 0;        // simulated time
};

constexpr double reset_hold = 2e-9;

// Calibration alone (to the close) when lock_run is false.
CalibrationResult run_sequence(const LoopParameters& parameters, const RunSettings& settings, bool lock_run);

// Bands next to a chosen one that a search count one or two off could choose instead: their
// mid-tap count over the 32-cycle window lies within 1.5 counts of 32.
std::vector<int> neighbour_bands(const LoopParameters& parameters, int divide, int chosen);

// The time from which every later sample stays within tolerance of the mean of the last 32.
double settling_time(const std::vector<PhaseErrorSample>& errors, double tolerance);

}  // namespace bowra
