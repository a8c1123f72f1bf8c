// Linear loop at a lock point: open-loop gain, crossover, phase margin and noise transfers
#pragma once

#include <complex>
#include <functional>

#include "parameters.h"

namespace bowra {

struct LinearLoop {
    double kvco = 0;           // Hz/V, local at the lock point
    double pump_current = 0;   // A
    double detector_gain = 1;  // the PFD's width difference per unit of skew near lock
    double resistance = 0;
    double c1 = 0;
    double c2 = 0;             // total on vctrl
    double divide = 10;
    double reference_frequency = 100e6;
    double delay = 0;          // divider and PFD, s
    double lag = 0;            // ring control lag, s
    bool sampling = true;      // half a reference period for the sampling PFD

    double loop_delay() const;
    std::complex<double> impedance(double frequency) const;
    std::complex<double> open_loop_gain(double frequency) const;
    double open_loop_phase(double frequency) const;  // degrees, unwrapped
    double crossover() const;                        // Hz
    double phase_margin() const;                     // degrees
};

LinearLoop linear_loop(const LoopParameters& parameters, int band, int code, double vctrl, int divide,
                       double band_scale = 1.0);

// The vctrl at which the band runs at the frequency, from the table (clamped to the grid).
double lock_vctrl(const LoopParameters& parameters, int band, double frequency, double band_scale = 1.0);

// sigma_t = sqrt(integral of the one-sided phase PSD) / (2 pi carrier), on a log grid
double integrated_jitter(const std::function<double(double)>& phase_psd, double carrier, double low,
                         double high);

constexpr double offset_low = 10e3;
constexpr double offset_high = 50e6;
constexpr double reference_floor_dbc = -140;  // required of the 100 MHz source

// Estimates from device noise, seconds rms, 10 kHz to 50 MHz
struct JitterEstimate {
    double ring = 0;
    double resistor = 0;
    double pump = 0;
    double reference = 0;
    double total = 0;
};

// One-sided phase PSD of each source at the ring's output, rad^2/Hz against offset
struct NoiseSources {
    std::function<double(double)> ring;
    std::function<double(double)> resistor;
    std::function<double(double)> pump;
    std::function<double(double)> reference;
};

NoiseSources noise_sources(const LinearLoop& loop, const LoopParameters& parameters, double carrier);
JitterEstimate estimate_jitter(const LinearLoop& loop, const LoopParameters& parameters, double carrier);

}  // namespace bowra
