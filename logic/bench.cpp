// Self-checking bench of the controller, closed around the loop model
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <functional>
#include <initializer_list>
#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "loop.h"
#include "parameters.h"

namespace {

using bowra::Loop;
using bowra::LoopParameters;
using bowra::Register;
namespace ctrl_bits = bowra::ctrl_bits;
namespace status_bits = bowra::status_bits;

constexpr double ns = 1e-9;
constexpr double us = 1e-6;
constexpr double ps = 1e-12;

constexpr double lock_limit = 5 * us;
constexpr double reset_hold = 20 * ns;
constexpr unsigned state_fail = 7;
constexpr unsigned ctrl_default = ctrl_bits::enable | ctrl_bits::out_en_on_lock;
constexpr unsigned bad_address_flag = 0x80;

// ends of W at 1.2 V, ratiometric to vdd
constexpr double window_low = 0.35;
constexpr double window_high = 0.80;

// filter R that the RTL's code table is derived for (its FILTER_R_OHM)
constexpr double filter_r_nominal = 8620;

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char* pattern, ...)
{
    char text[1024];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

unsigned state_of(unsigned status) { return status >> status_bits::state_shift; }

// One run of the loop from reset. Every step goes through watch(), which checks rules that must hold on the
// controller's pins at all times.
class Run {
public:
    Run(const LoopParameters& parameters, std::uint64_t seed) : parameters_(parameters)
    {
        loop_ = std::make_unique<Loop>(parameters, seed);
        loop_->set_reset(true);
    }

    Loop& loop() { return *loop_; }
    const LoopParameters& parameters() const { return parameters_; }

    // The Verilated flip-flops take their reset values at the first ref_clk edge with rst_n low, so the pin
    // rules start from the pins at the end of the reset.
    void release(unsigned divide)
    {
        loop_->run_for(reset_hold);
        last_ = loop_->outputs();
        loop_->set_reset(false);
        if (divide != 10)
            loop_->write(Register::div, divide);
    }

    double since_release() const { return loop_->time() - loop_->reset_release_time(); }
    double cycles(double seconds) const { return seconds * parameters_.reference_frequency; }

    bool run_until(const std::function<bool(const bowra::ControllerOutputs&)>& condition, double timeout)
    {
        return loop_->run_until(
            [&](const Loop& loop) {
                watch();
                return condition(loop.outputs());
            },
            timeout);
    }

    void run_for(double duration)
    {
        run_until([](const bowra::ControllerOutputs&) { return false; }, duration);
    }

    void write(unsigned address, unsigned data)
    {
        loop_->write_raw(address, data);
        watch();
    }

    unsigned read(unsigned address)
    {
        unsigned value = loop_->read_raw(address);
        watch();
        return value;
    }

    void write(Register address, unsigned data) { write(unsigned(address), data); }
    unsigned read(Register address) { return read(unsigned(address)); }

    // n may change only while fbdiv is held, a preset tap only with bypass and never while the pump runs,
    // out_en rises only with lock, and fbdiv is held only after out_en has been low for two reference
    // cycles, so outdiv has met a terminal count
    void watch()
    {
        bowra::ControllerOutputs pins = loop_->outputs();
        double now = loop_->time();
        if (pins.n != last_.n && !(pins.div_rst && last_.div_rst))
            violation(format("n went from %u to %u while fbdiv ran", last_.n, pins.n));
        if (pins.sel != 0 && (pins.pump_en || !pins.bypass))
            violation(format("preset tap %u on with bypass %d and pump_en %d", pins.sel, pins.bypass, pins.pump_en));
        if (pins.out_en && !last_.out_en && !pins.lock)
            violation("out_en rose without lock");
        if (!pins.out_en && last_.out_en)
            out_en_fall_ = now;
        if (pins.div_rst && !last_.div_rst && (pins.out_en || now - out_en_fall_ < 1.9 * parameters_.reference_period()))
            violation(format("fbdiv held %.1f ns after out_en fell", (now - out_en_fall_) / ns));
        last_ = pins;
    }

    bool clean() const { return violations_ == 0; }

    std::string violations() const
    {
        return violations_ == 0 ? std::string() : format("; %d pin violations, first at %.1f ns: %s", violations_,
                                                         first_time_ / ns, first_violation_.c_str());
    }

    bool wait_lock(double timeout)
    {
        return run_until([](const bowra::ControllerOutputs& pins) { return pins.lock; }, timeout);
    }

    // true when the pin condition never held over the duration
    bool holds_off(const std::function<bool(const bowra::ControllerOutputs&)>& condition, double duration)
    {
        return !run_until(condition, duration);
    }

    unsigned status() { return read(Register::status); }

    std::string summary()
    {
        unsigned status = this->status();
        return format("band %u code %u gain %u state %u status 0x%02x vctrl %.3f V", loop_->band(), loop_->code(),
                      read(Register::gain), state_of(status), status, loop_->vctrl());
    }

private:
    void violation(const std::string& text)
    {
        if (violations_++ == 0) {
            first_violation_ = text;
            first_time_ = loop_->time();
        }
    }

    LoopParameters parameters_;
    std::unique_ptr<Loop> loop_;
    bowra::ControllerOutputs last_;
    double out_en_fall_ = -INFINITY;
    int violations_ = 0;
    std::string first_violation_;
    double first_time_ = 0;
};

struct Outcome {
    std::string name;
    bool pass;
    std::string detail;
};

class Bench {
public:
    explicit Bench(std::string folder) : folder_(std::move(folder)) {}

    const LoopParameters& corner(const std::string& name)
    {
        auto found = corners_.find(name);
        if (found == corners_.end())
            found = corners_.emplace(name, bowra::read_parameters(folder_ + "/" + name + ".txt")).first;
        return found->second;
    }

    // A case passes only when its runs also kept every pin rule.
    void record(const std::string& name, bool pass, std::string detail, std::initializer_list<const Run*> runs)
    {
        for (const Run* run : runs) {
            pass = pass && run->clean();
            detail += run->violations();
        }
        outcomes_.push_back(Outcome{name, pass, detail});
        std::fprintf(stderr, "%s %s: %s\n", pass ? "pass" : "FAIL", name.c_str(), detail.c_str());
        std::fflush(stderr);
    }

    int failures() const
    {
        int count = 0;
        for (const Outcome& outcome : outcomes_)
            count += outcome.pass ? 0 : 1;
        return count;
    }

    int cases() const { return int(outcomes_.size()); }

private:
    std::string folder_;
    std::map<std::string, LoopParameters> corners_;
    std::vector<Outcome> outcomes_;
};


// scale that puts a band's frequency at a point of W (given at 1.2 V) on target
double ring_scale_for(const LoopParameters& p, int band, double volts_at_nominal, double target)
{
    return target / p.ring_frequency(band, volts_at_nominal * p.vdd / 1.2);
}

// fb counts of a trim window, before rounding down. The window closes on the falling edge 64.5 reference
// cycles after fbdiv's release. fb's first edge comes N - 1 to N ring cycles after the release, an
// offset that is the same in both windows to within one ring cycle and so left out here.
double trim_counts(const LoopParameters& p, unsigned band, double vctrl, unsigned divide)
{
    return (64.5 * p.reference_period() - p.divider_delay) * p.ring_frequency(int(band), vctrl) / divide;
}

// pump code that the ladder's table gives for a count difference, worked here apart from the RTL
unsigned table_code(unsigned difference)
{
    const double pi = 3.14159265358979;
    double wanted = 2 * pi * 4.24e6 * 64.5 * 0.35 / (filter_r_nominal * difference * 100e6);
    double level = std::round(std::log(wanted / 16e-6) / std::log(1.17));
    return unsigned(std::clamp(level, 0.0, 7.0));
}

// lock at every division ratio and corner, with the band, the count difference and the code checked
// against the ring table

void lock_at_each_ratio(Bench& bench)
{
    for (const char* corner : {"tt", "slow", "fast"}) {
        for (unsigned divide = 6; divide <= 10; ++divide) {
            Run run(bench.corner(corner), 11 + divide);
            const LoopParameters& p = run.parameters();
            run.release(divide);
            bool locked = run.wait_lock(3 * lock_limit);
            double lock_time = run.since_release();
            const auto& errors = run.loop().phase_errors();
            double error_at_lock = errors.empty() ? INFINITY : std::abs(errors.back().error);
            bool held = locked && run.holds_off([](const auto& pins) { return !pins.lock; }, 2 * us);
            double target = divide * p.reference_frequency;
            double frequency = run.loop().ring_frequency();

            // The search keeps a bit from about 0.99 of the target up, so the chosen band reaches 0.98 of
            // it at mid and the next slower band stays under it.
            unsigned band = run.loop().band();
            bool band_right = p.ring_frequency(int(band), p.preset_mid) >= 0.98 * target
                              && (band == 15 || p.ring_frequency(int(band) + 1, p.preset_mid) < target);

            // Each trim count may lose up to one count to rounding, and the first fb edge waits up to
            // one ring cycle beyond its fixed N + 2, so the difference lies within 1 + 1/N of the table's.
            unsigned gain = run.read(Register::gain);
            double expected_gain = trim_counts(p, band, p.preset_high, divide) - trim_counts(p, band, p.preset_low, divide);
            bool gain_right = std::abs(gain - expected_gain) < 1 + 1.0 / divide;
            bool code_right = run.loop().code() == table_code(gain);

            unsigned status = run.status();
            bool pass = locked && held && lock_time <= lock_limit && std::abs(frequency / target - 1) < 0.002
                        && error_at_lock <= p.pwin_window / 2 && band_right && gain_right && code_right
                        && (status & (status_bits::lock_lost | status_bits::cal_fail | status_bits::trim_sat)) == 0
                        && run.loop().outputs().out_en && run.loop().outputs().n == divide;
            bench.record(format("lock_%s_n%u", corner, divide), pass,
                         format("%s, lock %s after %.0f reference cycles with %.0f ps of phase error, %s 2 us more, "
                                "ring at %.4f of N fref, band %s, gain %s (table %.1f), code %s, %s",
                                corner, locked ? "rose" : "not seen", run.cycles(lock_time), error_at_lock / ps,
                                held ? "held" : "lost", frequency / target, band_right ? "right" : "wrong",
                                gain_right ? "right" : "wrong", expected_gain, code_right ? "right" : "wrong",
                                run.summary().c_str()),
                         {&run});
        }
    }
}

// R1: lock holds under a static phase error and jitter

void lock_under_phase_error(Bench& bench)
{
    const long locked_cycles = 10000;
    for (double offset : {-20 * ps, -5 * ps, 0.0, 5 * ps, 20 * ps}) {
        Run run(bench.corner("tt"), 101);
        run.loop().set_phase_offset(offset);
        run.loop().set_phase_jitter(5 * ps);
        run.release(10);
        bool locked = run.wait_lock(3 * lock_limit);
        double span = locked_cycles / run.parameters().reference_frequency;
        bool held = locked && run.holds_off([](const auto& pins) { return !pins.lock; }, span);
        unsigned status = run.status();
        bool pass = locked && held && (status & status_bits::lock_lost) == 0;
        bench.record(format("r1_offset_%+.0fps", offset / ps), pass,
                     format("tt, N = 10, 5 ps rms jitter, lock %s, %s over %ld locked cycles, lock_lost %u",
                            locked ? "rose" : "not seen", held ? "held" : "dropped", locked_cycles,
                            (status & status_bits::lock_lost) ? 1u : 0u),
                     {&run});
    }
}

// R1: pwin misses, three running keep lock and four lose it

void pwin_misses(Bench& bench)
{
    const double late = 1 * ns;
    for (int misses : {3, 4}) {
        Run run(bench.corner("tt"), 111);
        const LoopParameters& p = run.parameters();
        run.release(10);
        bool locked = run.wait_lock(3 * lock_limit);
        run.run_for(1 * us);

        // The fb edges of the next cycles reach the PFD 1 ns late, out of pwin's window. The offset is set
        // just after a ref_clk edge, whose own fb edge has already left fbdiv.
        run.status();
        std::size_t first = run.loop().phase_errors().size();
        run.loop().set_phase_offset(late);
        for (int cycle = 0; cycle < misses; ++cycle)
            run.status();

        // The loop pulls fb towards ref during the misses, so the offset then takes over that pull and the
        // PFD sees the loop back inside the window.
        run.run_for(3 * ns);
        double pulled = run.loop().phase_errors().back().error - late;
        run.loop().set_phase_offset(-pulled);
        bool fell = run.run_until([](const auto& pins) { return !pins.lock; }, 300 * ns);

        int outside = 0;
        const auto& errors = run.loop().phase_errors();
        for (std::size_t index = first; index < errors.size(); ++index)
            outside += std::abs(errors[index].error) > p.pwin_window / 2 ? 1 : 0;
        unsigned status = run.status();
        bool lost = status & status_bits::lock_lost;
        bool pass = locked && outside == misses && fell == (misses >= 4) && lost == (misses >= 4);
        bench.record(format("r1_pwin_misses_%d", misses), pass,
                     format("tt, N = 10, fb 1 ns late at the PFD in %d cycles of lock: %d phase errors outside the "
                            "window, lock %s, lock_lost %u",
                            misses, outside, fell ? "fell" : "held", lost ? 1u : 0u),
                     {&run});
    }
}

// R1: window counts judged within one, with pwin high

void window_counts(Bench& bench)
{
    struct Slip {
        const char* name;
        int pulses;
        bool should_hold;
    };
    for (const Slip& slip : {Slip{"r1_window_plus1", 1, true}, Slip{"r1_window_minus1", -1, true},
                             Slip{"r1_window_plus2", 2, false}, Slip{"r1_window_minus2", -2, false}}) {
        Run run(bench.corner("tt"), 121);
        run.release(10);
        bool locked = run.wait_lock(3 * lock_limit);
        run.run_for(1 * us);

        run.loop().add_controller_fb_pulses(slip.pulses);
        bool fell = run.run_until([](const auto& pins) { return !pins.lock; }, 1 * us);
        bool pwin_high = run.loop().pwin();
        unsigned status = run.status();
        bool lost = status & status_bits::lock_lost;
        bool pass = locked && pwin_high && fell != slip.should_hold && lost != slip.should_hold;
        std::string detail = format("tt, N = 10, %+d fb pulses at the controller alone in lock: lock %s, lock_lost %u, "
                                    "pwin %s",
                                    slip.pulses, fell ? "fell" : "held", lost ? 1u : 0u, pwin_high ? "high" : "low");
        bench.record(slip.name, pass, detail, {&run});
    }
}

// R2: cal_fail from the trim counts extrapolated to the ends of W

void calibration_edges(Bench& bench)
{
    struct Edge {
        const char* name;
        const char* corner;
        unsigned divide;
        int band;
        double volts;
        double frequency;
        bool should_lock;
    };
    const Edge edges[] = {
        {"r2_slow_band0_1p01ghz", "slow", 10, 0, window_high, 1.01e9, true},
        {"r2_slow_band0_0p95ghz", "slow", 10, 0, window_high, 0.95e9, false},
        {"r2_fast_band15_0p59ghz", "fast", 6, 15, window_low, 0.59e9, true},
        {"r2_fast_band15_0p62ghz", "fast", 6, 15, window_low, 0.62e9, false},
    };

    for (const Edge& edge : edges) {
        Run run(bench.corner(edge.corner), 201);
        run.loop().set_ring_scale(ring_scale_for(run.parameters(), edge.band, edge.volts, edge.frequency));
        run.release(edge.divide);

        bool pass;
        std::string result;
        if (edge.should_lock) {
            bool locked = run.wait_lock(3 * lock_limit);
            double lock_time = run.since_release();
            unsigned status = run.status();
            pass = locked && lock_time <= lock_limit && (status & status_bits::cal_fail) == 0;
            result = format("lock %s after %.0f reference cycles", locked ? "rose" : "not seen",
                            run.cycles(lock_time));
        } else {
            bool closed = !run.holds_off([](const auto& pins) { return pins.pfd_en || pins.pump_en; }, 10 * us);
            unsigned status = run.status();
            auto pins = run.loop().outputs();
            pass = !closed && (status & status_bits::cal_fail) && state_of(status) == state_fail && !pins.lock
                   && !pins.out_en && pins.sel == 0 && run.loop().lock_rise_times().empty();
            result = format("loop %s, cal_fail %u", closed ? "closed" : "never closed",
                            (status & status_bits::cal_fail) ? 1u : 0u);
        }
        bench.record(edge.name, pass,
                     format("%s, N = %u, band %d at %.2f V of W at %.3f GHz, %s, %s", edge.corner, edge.divide,
                            edge.band, edge.volts, edge.frequency / 1e9, result.c_str(), run.summary().c_str()),
                     {&run});
    }
}

// trim_sat at both ends of the ladder

void trim_saturation(Bench& bench)
{
    struct Ring {
        const char* parameters;
        unsigned code;
    };
    for (const Ring& ring : {Ring{"tt_gain_high", 0}, Ring{"tt_gain_low", 7}}) {
        Run run(bench.corner(ring.parameters), 251);
        run.release(10);
        bool locked = run.wait_lock(3 * lock_limit);
        unsigned status = run.status();
        bool pass = locked && (status & status_bits::trim_sat) && !(status & status_bits::cal_fail)
                    && run.loop().code() == ring.code;
        bench.record(format("trim_sat_%s", ring.parameters), pass,
                     format("%s, N = 10, trim_sat %u, code %u (expected %u), lock %s, %s", ring.parameters,
                            (status & status_bits::trim_sat) ? 1u : 0u, run.loop().code(), ring.code,
                            locked ? "rose" : "not seen", run.summary().c_str()),
                     {&run});
    }
}

// R3: trim counts one high and one low, in both orders

struct TrimResult {
    bool locked = false;
    unsigned code = 0;
    unsigned gain = 0;
    bool clean = false;
};

// Adds (or swallows) fb pulses at the controller in the low and the high trim window.
TrimResult trim_with_errors(Bench& bench, unsigned divide, int low_error, int high_error)
{
    Run run(bench.corner("tt"), 301);
    run.release(divide);

    TrimResult result;
    if (!run.run_until([](const auto& pins) { return pins.sel == 2 && !pins.div_rst; }, 5 * us))
        return result;
    run.loop().add_controller_fb_pulses(low_error);
    if (!run.run_until([](const auto& pins) { return pins.sel == 3 && !pins.div_rst; }, 2 * us))
        return result;
    run.loop().add_controller_fb_pulses(high_error);

    result.locked = run.wait_lock(3 * lock_limit);
    result.code = run.loop().code();
    result.gain = run.read(Register::gain);
    result.clean = run.clean();
    return result;
}

void trim_count_errors(Bench& bench)
{
    const unsigned divide = 8;
    TrimResult reference = trim_with_errors(bench, divide, 0, 0);

    struct Order {
        const char* name;
        int low;
        int high;
    };
    for (const Order& order : {Order{"r3_low_high_count", 1, -1}, Order{"r3_high_low_count", -1, 1}}) {
        TrimResult shifted = trim_with_errors(bench, divide, order.low, order.high);
        int gain_change = order.high - order.low;
        bool forced = int(shifted.gain) - int(reference.gain) == gain_change;

        // A smaller difference means a weaker ring, so the code may only rise, and by one step at most.
        int step = int(shifted.code) - int(reference.code);
        bool right_way = gain_change < 0 ? (step == 0 || step == 1) : (step == 0 || step == -1);
        bool pass = reference.locked && shifted.locked && reference.clean && shifted.clean && forced && right_way;
        bench.record(order.name, pass,
                     format("tt, N = %u, low window %+d, high window %+d: gain %u to %u, code %u to %u, lock %s%s",
                            divide, order.low, order.high, reference.gain, shifted.gain, reference.code,
                            shifted.code, shifted.locked ? "rose" : "not seen",
                            reference.clean && shifted.clean ? "" : ", pin rules broken"),
                     {});
    }
}

// R9: DIV writes in lock

void divide_changes(Bench& bench)
{
    // clk_out phase against ref at N = 8 straight after reset, for comparison
    Run first(bench.corner("tt"), 401);
    first.release(8);
    double phase_after_reset = -1;
    if (first.wait_lock(3 * lock_limit)) {
        first.run_for(1 * us);
        phase_after_reset = first.loop().clk_out_phase();
    }

    Run run(bench.corner("tt"), 402);
    run.release(7);
    bool pass = run.wait_lock(3 * lock_limit);
    std::string detail = "tt";
    std::vector<double> phases_at_8;
    run.run_for(1 * us);
    run.loop().clear_logs();

    for (unsigned divide : {8u, 9u, 8u}) {
        double written = run.loop().time();
        run.write(Register::div, divide);
        bool dropped = run.run_until([](const auto& pins) { return !pins.lock && !pins.out_en; }, 50 * ns);
        bool locked = dropped && run.wait_lock(3 * lock_limit);
        double relock = run.loop().time() - written;
        run.run_for(1 * us);
        double phase = run.loop().clk_out_phase();
        if (divide == 8)
            phases_at_8.push_back(phase);
        pass = pass && locked && relock <= lock_limit && run.loop().outputs().n == divide && phase >= 0;
        detail += format(", to %u: relock %.0f cycles, clk_out %.1f ps after ref", divide, run.cycles(relock),
                         phase / ps);
    }

    int outside = 0;
    for (double period : run.loop().fb_periods())
        if (period < 6 - 1e-6 || period > 10 + 1e-6)
            ++outside;
    const double phase_tolerance = 20 * ps;
    bool same_phase = phases_at_8.size() == 2 && phase_after_reset >= 0
                      && std::abs(phases_at_8[0] - phases_at_8[1]) < phase_tolerance
                      && std::abs(phases_at_8[0] - phase_after_reset) < phase_tolerance;
    pass = pass && outside == 0 && same_phase && !run.loop().fb_periods().empty();
    detail += format(", N = 8 after reset %.1f ps, %d of %zu fb periods outside 6 to 10 ring cycles",
                     phase_after_reset / ps, outside, run.loop().fb_periods().size());
    bench.record("r9_div_7_8_9_8", pass, detail, {&first, &run});
}

// loss of lock from a ring step

void loss_of_lock(Bench& bench)
{
    for (bool recalibrate : {false, true}) {
        Run run(bench.corner("tt"), 501);
        run.release(10);
        if (recalibrate)
            run.write(Register::ctrl, ctrl_default | ctrl_bits::auto_recal);
        bool locked = run.wait_lock(3 * lock_limit);
        run.run_for(1 * us);
        unsigned band_before = run.loop().band();

        // Without auto_recal the loop stays closed and clk_out keeps running while it pulls back in.
        bool clock_stopped = false;
        auto watching = [&](bool (*condition)(const bowra::ControllerOutputs&)) {
            return [&clock_stopped, condition](const bowra::ControllerOutputs& pins) {
                clock_stopped = clock_stopped || !pins.out_en;
                return condition(pins);
            };
        };

        double step_time = run.loop().time();
        run.loop().set_ring_scale(1.08);
        bool fell = run.run_until(watching([](const auto& pins) { return !pins.lock; }), 1 * us);
        double fall = run.loop().time() - step_time;
        bool restarted = run.run_until(watching([](const auto& pins) { return pins.div_rst; }), 200 * ns);
        bool relocked = run.run_until(watching([](const auto& pins) { return pins.lock; }), 3 * lock_limit);
        double relock = run.loop().time() - step_time;
        unsigned status = run.status();
        bool lost_flag = status & status_bits::lock_lost;

        run.write(Register::status, status_bits::lock_lost);
        bool cleared = (run.status() & status_bits::lock_lost) == 0;

        bool pass = locked && fell && lost_flag && cleared && relocked && relock <= lock_limit
                    && restarted == recalibrate && clock_stopped == recalibrate;
        bench.record(recalibrate ? "loss_with_auto_recal" : "loss_without_auto_recal", pass,
                     format("tt, N = 10, ring +8%% in lock: lock fell after %.0f ns, lock_lost %u then %s, "
                            "sequence %s, out_en %s, relock %.0f cycles after the step, band %u to %u",
                            fall / ns, lost_flag ? 1u : 0u, cleared ? "cleared" : "stuck",
                            restarted ? "restarted" : "kept", clock_stopped ? "cleared" : "kept",
                            run.cycles(relock), band_before, run.loop().band()),
                     {&run});
    }
}

// a calibration that can't succeed, then a restart once the ring is mended

void calibration_failure(Bench& bench)
{
    Run run(bench.corner("tt"), 601);
    run.loop().set_ring_scale(0.6);
    run.release(10);
    bool closed = !run.holds_off([](const auto& pins) { return pins.pfd_en || pins.pump_en; }, 10 * us);
    unsigned status = run.status();
    auto pins = run.loop().outputs();
    bool failed = !closed && (status & status_bits::cal_fail) && state_of(status) == state_fail && !pins.lock
                  && !pins.out_en && pins.sel == 0 && pins.div_rst;
    std::string before = run.summary();

    run.loop().set_ring_scale(1);
    run.write(Register::div, 10);
    bool locked = run.wait_lock(3 * lock_limit);
    bool cleared = (run.status() & status_bits::cal_fail) == 0;

    bench.record("cal_fail_slow_ring", failed && locked && cleared,
                 format("tt, N = 10, ring at 0.6 of its table: loop %s, %s; after the ring is restored and DIV "
                        "written, lock %s and cal_fail %s",
                        closed ? "closed" : "never closed", before.c_str(), locked ? "rose" : "not seen",
                        cleared ? "cleared" : "stuck"),
                 {&run});
}

// bad register input

void bad_register_input(Bench& bench)
{
    Run run(bench.corner("tt"), 701);
    run.release(10);
    bool locked = run.wait_lock(3 * lock_limit);

    auto registers = [&] {
        std::vector<unsigned> values;
        for (unsigned address = 0; address <= 5; ++address)
            values.push_back(run.read(address));
        return values;
    };
    auto quiet = [&] {
        return run.holds_off([](const auto& pins) { return pins.div_rst || !pins.lock || pins.n != 10; }, 1 * us);
    };

    std::vector<unsigned> before = registers();

    for (unsigned divide : {5u, 11u}) {
        run.write(Register::div, divide);
        bool kept = quiet();
        std::vector<unsigned> after = registers();
        bool flagged = after[4] & status_bits::bad_n;
        after[4] &= ~status_bits::bad_n;
        bool pass = locked && kept && flagged && after == before;
        bench.record(format("bad_n_%u", divide), pass,
                     format("tt, locked at N = 10, DIV = %u: bad_n %u, loop %s, registers %s", divide,
                            flagged ? 1u : 0u, kept ? "undisturbed" : "disturbed",
                            after == before ? "unchanged" : "changed"),
                     {&run});
        run.write(Register::status, status_bits::bad_n);
    }

    for (unsigned address : {5u, 6u, 7u}) {
        run.write(address, 0x5a);
        bool kept = quiet();
        std::vector<unsigned> after = registers();
        bool flagged = after[0] & bad_address_flag;
        after[0] &= ~bad_address_flag;
        bool pass = locked && kept && flagged && after == before;
        bench.record(format("bad_write_address_%u", address), pass,
                     format("tt, locked at N = 10, write 0x5a to %u: flag %u, loop %s, registers %s", address,
                            flagged ? 1u : 0u, kept ? "undisturbed" : "disturbed",
                            after == before ? "unchanged" : "changed"),
                     {&run});
        run.write(Register::ctrl, ctrl_default | bad_address_flag);
    }
}

// forced band and code, then the controller switched off and on

void forced_values(Bench& bench)
{
    Run calibrated(bench.corner("tt"), 801);
    calibrated.release(10);
    calibrated.wait_lock(3 * lock_limit);
    unsigned band = calibrated.loop().band();
    unsigned forced_code = (calibrated.loop().code() + 1) % 8;

    Run run(bench.corner("tt"), 802);
    run.release(10);
    run.write(Register::band, band);
    run.write(Register::code, forced_code);
    run.write(Register::ctrl, ctrl_default | ctrl_bits::force_band | ctrl_bits::force_code);
    bool trimmed = !run.holds_off([](const auto& pins) { return pins.sel >= 2; }, 400 * ns);
    bool locked = run.wait_lock(3 * lock_limit);
    double lock_time = run.since_release();
    unsigned gain = run.read(Register::gain);
    bool pass = locked && !trimmed && lock_time <= lock_limit && run.loop().band() == band
                && run.loop().code() == forced_code && run.read(Register::band) == band
                && run.read(Register::code) == forced_code && gain == 0;
    bench.record("forced_band_code", pass,
                 format("tt, N = 10, band %u and code %u forced: %s, lock %s after %.0f reference cycles, %s",
                        band, forced_code, trimmed ? "trim ran" : "search and trim skipped",
                        locked ? "rose" : "not seen", run.cycles(lock_time), run.summary().c_str()),
                 {&calibrated, &run});

    run.write(Register::ctrl, 0);
    bool idle = run.run_until(
        [](const auto& pins) {
            return !pins.lock && !pins.out_en && !pins.pfd_en && !pins.pump_en && pins.div_rst && pins.sel == 0
                   && !pins.bypass;
        },
        50 * ns);
    bool stayed = idle && run.holds_off([](const auto& pins) { return pins.pfd_en || !pins.div_rst; }, 1 * us);
    unsigned state = state_of(run.status());
    double enabled = run.loop().time();
    run.write(Register::ctrl, ctrl_default);
    bool relocked = run.wait_lock(3 * lock_limit);
    double relock = run.loop().time() - enabled;
    bench.record("enable_off_on", idle && stayed && state == 0 && relocked && relock <= lock_limit,
                 format("tt, N = 10, enable cleared in lock: %s, state %u; set again: lock %s after %.0f "
                        "reference cycles",
                        idle && stayed ? "loop opened, ladder off, fbdiv held" : "outputs not idle", state,
                        relocked ? "rose" : "not seen", run.cycles(relock)),
                 {&run});
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: bowra-logic-bench CASE_FOLDER\n");
        return 2;
    }

    try {
        Bench bench(argv[1]);
        lock_at_each_ratio(bench);
        lock_under_phase_error(bench);
        pwin_misses(bench);
        window_counts(bench);
        calibration_edges(bench);
        trim_saturation(bench);
        trim_count_errors(bench);
        divide_changes(bench);
        loss_of_lock(bench);
        calibration_failure(bench);
        bad_register_input(bench);
        forced_values(bench);

        std::printf("failures = %d\n", bench.failures());
        std::printf("cases = %d\n", bench.cases());
    } catch (const std::exception& error) {
        std::fprintf(stderr, "bowra-logic-bench: %s\n", error.what());
        return 1;
    }
    return 0;
}
