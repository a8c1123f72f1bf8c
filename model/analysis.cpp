#include "analysis.h"

#include <algorithm>
#include <cmath>

namespace bowra {

double settling_time(const std::vector<PhaseErrorSample>& errors, double tolerance)
{
    const size_t tail = 32;
    if (errors.size() < tail)
        return -1;
    double final_error = 0;
    for (size_t i = errors.size() - tail; i < errors.size(); ++i)
        final_error += errors[i].error;
    final_error /= tail;

    size_t first = errors.size();
    while (first > 0 && std::abs(errors[first - 1].error - final_error) <= tolerance)
        --first;
    if (first + tail > errors.size())
        return -1;
    return errors[first].time;
}

std::vector<int> neighbour_bands(const LoopParameters& p, int divide, int chosen)
{
    std::vector<int> bands;
    double target = divide * p.reference_frequency;
    for (int band : {chosen - 1, chosen + 1}) {
        if (band < 0 || band >= band_count)
            continue;
        double count = 32 * p.ring_frequency(band, p.preset_mid) / target;
        if (std::abs(count - 32) <= 1.5)
            bands.push_back(band);
    }
    return bands;
}

CalibrationResult run_sequence(const LoopParameters& p, const RunSettings& settings, bool lock_run)
{
    CalibrationResult result;
    result.divide = settings.divide;
    result.start_phase = settings.start_phase;

    Loop loop(p, settings.seed);
    loop.set_ring_phase(settings.start_phase);
    loop.set_reset(true);
    loop.run_for(reset_hold);
    loop.set_reset(false);
    double release = loop.reset_release_time();

    // Bus writes wait out the controller's reset synchroniser.
    loop.run_for(3 * p.reference_period());
    if (settings.divide != 10)
        loop.write(Register::div, unsigned(settings.divide));
    unsigned control = ctrl_bits::enable | ctrl_bits::out_en_on_lock;
    if (settings.forced_code >= 0) {
        loop.write(Register::code, unsigned(settings.forced_code));
        control |= ctrl_bits::force_code;
    }
    if (settings.forced_band >= 0) {
        loop.write(Register::band, unsigned(settings.forced_band));
        control |= ctrl_bits::force_band;
    }
    if (control != (ctrl_bits::enable | ctrl_bits::out_en_on_lock))
        loop.write(Register::ctrl, control);

    double deadline = release + settings.timeout;
    result.closed = loop.run_until([](const Loop& l) { return l.outputs().pfd_en; }, deadline - loop.time());

    unsigned status = loop.read(Register::status);
    result.gain = loop.read(Register::gain);
    result.cal_fail = status & status_bits::cal_fail;
    result.trim_sat = status & status_bits::trim_sat;
    result.band = loop.band();
    result.code = loop.code();

    if (lock_run && result.closed) {
        loop.clear_logs();
        bool rose = loop.run_until([](const Loop& l) { return l.lock(); }, std::max(0.0, deadline - loop.time()));
        if (rose) {
            loop.run_for(settings.hold);
            const auto& rises = loop.lock_rise_times();
            double settled = settling_time(loop.phase_errors(), settings.settle_tolerance);
            if (loop.lock() && !rises.empty() && settled >= 0) {
                result.locked = true;
                result.lock_time = std::max(rises.back(), settled) - release;
            }
        }
        result.band = loop.band();
        result.code = loop.code();
    }

    result.vctrl = loop.vctrl();
    result.span = loop.time();
    return result;
}

}  // namespace bowra
