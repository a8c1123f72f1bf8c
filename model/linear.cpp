#include "linear.h"

#include <algorithm>
#include <cmath>

namespace bowra {

namespace {

constexpr double pi = 3.14159265358979323846;

double radians_to_degrees(double angle) { return angle * 180 / pi; }

}  // namespace

double LinearLoop::loop_delay() const
{
    return delay + (sampling ? 0.5 / reference_frequency : 0.0);
}

std::complex<double> LinearLoop::impedance(double frequency) const
{
    std::complex<double> s(0, 2 * pi * frequency);
    double series = c1 * c2 / (c1 + c2);
    return (1.0 + s * resistance * c1) / (s * (c1 + c2) * (1.0 + s * resistance * series));
}

std::complex<double> LinearLoop::open_loop_gain(double frequency) const
{
    std::complex<double> s(0, 2 * pi * frequency);
    return detector_gain * pump_current * kvco * impedance(frequency) / (divide * s) * std::exp(-s * loop_delay())
           / (1.0 + s * lag);
}

// Summed term by term, so the delay can take it past -180 degrees without a wrap.
double LinearLoop::open_loop_phase(double frequency) const
{
    double omega = 2 * pi * frequency;
    double series = c1 * c2 / (c1 + c2);
    double angle = -pi + std::atan(omega * resistance * c1) - std::atan(omega * resistance * series)
                   - omega * loop_delay() - std::atan(omega * lag);
    return radians_to_degrees(angle);
}

double LinearLoop::crossover() const
{
    double low = 1e3, high = 1e10;
    for (int i = 0; i < 200; ++i) {
        double middle = std::sqrt(low * high);
        if (std::abs(open_loop_gain(middle)) > 1)
            low = middle;
        else
            high = middle;
    }
    return std::sqrt(low * high);
}

double LinearLoop::phase_margin() const
{
    return 180 + open_loop_phase(crossover());
}

double lock_vctrl(const LoopParameters& p, int band, double frequency, double band_scale)
{
    const auto& grid = p.ring_vctrl;
    auto at = [&](double v) { return p.ring_frequency(band, v) * band_scale; };
    double low = grid.front(), high = grid.back();
    if (frequency <= at(low))
        return low;
    if (frequency >= at(high))
        return high;
    for (int i = 0; i < 100; ++i) {
        double middle = (low + high) / 2;
        if (at(middle) < frequency)
            low = middle;
        else
            high = middle;
    }
    return (low + high) / 2;
}

LinearLoop linear_loop(const LoopParameters& p, int band, int code, double vctrl, int divide, double band_scale)
{
    LinearLoop loop;
    loop.kvco = p.ring_gain(band, vctrl) * band_scale;
    loop.pump_current = (p.pump_up(code, vctrl) + p.pump_dn(code, vctrl)) / 2;
    loop.detector_gain = p.pfd_gain();
    loop.resistance = p.resistance;
    loop.c1 = p.c1;
    loop.c2 = p.c2;
    loop.divide = divide;
    loop.reference_frequency = p.reference_frequency;
    loop.delay = p.divider_delay;
    loop.lag = p.ring_lag;
    return loop;
}

// Simpson's rule in log frequency, 400 points a decade
double integrated_jitter(const std::function<double(double)>& phase_psd, double carrier, double low, double high)
{
    double decades = std::log10(high / low);
    int intervals = std::max(2, int(std::ceil(decades * 400 / 2)) * 2);
    double step = std::log(high / low) / intervals;
    double area = 0;
    for (int i = 0; i <= intervals; ++i) {
        double f = low * std::exp(i * step);
        double weight = (i == 0 || i == intervals) ? 1 : (i % 2 ? 4 : 2);
        area += weight * phase_psd(f) * f;
    }
    area *= step / 3;
    return std::sqrt(area) / (2 * pi * carrier);
}

// Ring noise through the error transfer, R and pump noise through their own transfers, and the
// reference floor through the closed loop, each as a one-sided phase PSD at the ring.
NoiseSources noise_sources(const LinearLoop& loop, const LoopParameters& p, double carrier)
{
    auto closed = [loop](double f) { return 1.0 / (1.0 + loop.open_loop_gain(f)); };

    NoiseSources sources;
    double ring_scale = std::pow(carrier / p.ring_noise_carrier, 2);
    double ring_white = std::pow(10.0, p.ring_white_dbc / 10) * 1e12 * ring_scale;
    double ring_corner = p.ring_flicker_corner;
    sources.ring = [=](double f) {
        double ssb = ring_white / (f * f) * (1 + ring_corner / f);
        return 2 * ssb * std::norm(closed(f));
    };

    double resistor_noise = p.resistor_noise;
    sources.resistor = [=](double f) {
        std::complex<double> s(0, 2 * pi * f);
        std::complex<double> divider = loop.c1 / (loop.c1 + loop.c2 + s * loop.resistance * loop.c1 * loop.c2);
        std::complex<double> to_phase = 2 * pi * loop.kvco / s / (1.0 + s * loop.lag);
        return resistor_noise * std::norm(divider * to_phase * closed(f));
    };

    // Both sources reach vctrl only while the PFD overlaps them, for the reset width of each cycle.
    // The white part scales with that duty and the flicker part, seen as the mean current, with its square.
    double duty = std::min(1.0, p.reset_width * p.reference_frequency);
    double pump_white = p.pump_white_noise;
    double pump_corner = p.pump_flicker_corner;
    sources.pump = [=](double f) {
        double current_noise = pump_white * (duty + duty * duty * pump_corner / f);
        std::complex<double> g = loop.open_loop_gain(f);
        return current_noise
               * std::norm(2 * pi * loop.divide / (loop.detector_gain * loop.pump_current) * g / (1.0 + g));
    };

    double reference_psd = 2 * std::pow(10.0, reference_floor_dbc / 10);
    sources.reference = [=](double f) {
        std::complex<double> g = loop.open_loop_gain(f);
        return reference_psd * loop.divide * loop.divide * std::norm(g / (1.0 + g));
    };
    return sources;
}

JitterEstimate estimate_jitter(const LinearLoop& loop, const LoopParameters& p, double carrier)
{
    NoiseSources sources = noise_sources(loop, p, carrier);
    JitterEstimate estimate;
    estimate.ring = integrated_jitter(sources.ring, carrier, offset_low, offset_high);
    estimate.resistor = integrated_jitter(sources.resistor, carrier, offset_low, offset_high);
    estimate.pump = integrated_jitter(sources.pump, carrier, offset_low, offset_high);
    estimate.reference = integrated_jitter(sources.reference, carrier, offset_low, offset_high);
    estimate.total = std::sqrt(estimate.ring * estimate.ring + estimate.resistor * estimate.resistor
                               + estimate.pump * estimate.pump + estimate.reference * estimate.reference);
    return estimate;
}

}  // namespace bowra
