#include "loop.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <queue>
#include <random>

#include "Vbowra_ctrl.h"
#include "filter.h"
#include "trim.h"
#include "verilated.h"

namespace bowra {

namespace {

enum class EventType { fb_rise, fb_fall, pfd_fb, pfd_reset, pfd_up_clear, pfd_dn_clear, extra_try, extra_fall };

struct Event {
    double time;
    EventType type;
    std::uint64_t order;
    std::uint64_t generation;
};

struct Later {
    bool operator()(const Event& a, const Event& b) const
    {
        return a.time != b.time ? a.time > b.time : a.order > b.order;
    }
};

constexpr double extra_width = 0.5e-9;
constexpr double extra_spacing = 1e-9;
constexpr double extra_clearance = 0.25e-9;

// Ring phase steps are short against the filter's fastest time constant, and at most half the
// control lag so that RK4 stays stable.
constexpr double ring_step = 50e-12;
constexpr double crossing_tolerance = 1e-9;  // ring cycles
constexpr double picoseconds_per_second = 1e12;

}  // namespace

struct Loop::State {
    LoopParameters p;
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vbowra_ctrl> ctrl;
    std::mt19937_64 random;
    std::normal_distribution<double> normal{0.0, 1.0};

    double time = 0;

    // plant
    FilterState filter;
    double control = 0;  // vctrl after the ring's control lag
    double ring_phase = 0;
    double current = 0;
    TrimState trim;

    // reference clock
    double reference_start = 0;
    long reference_half_cycles = 0;
    bool reference_level = false;
    long rising_edges = 0;

    // controller pins
    ControllerOutputs pins;
    bool reset_asserted = true;
    double release_time = -1;
    bool fb = false;  // fbdiv's output
    bool pwin = false;

    // extra or swallowed fb pulses at the controller
    bool extra_level = false;
    int extra_pending = 0;
    bool extra_waiting = false;  // for the next fall of fb
    int swallow_pending = 0;
    bool swallowing = false;
    double rise_queued = INFINITY;

    // fbdiv
    bool divider_running = false;
    unsigned divider_n = 10;
    double next_terminal = 0;
    double next_fall = 0;
    bool fb_fall_pending = false;
    bool have_last_terminal = false;
    double last_terminal = 0;
    std::uint64_t divider_generation = 0;  // raised at every hold

    // PFD
    bool up = false;
    bool dn = false;
    double up_time = 0;
    double dn_time = 0;
    std::uint64_t pfd_generation = 0;

    // outdiv
    bool outdiv_enabled = false;
    double outdiv_start = 0;
    double clk_out_phase = -1;

    // hooks
    double phase_offset = 0;
    double phase_jitter = 0;
    double ring_scale = 1;
    std::array<double, band_count> band_scale;
    bool seed_armed = false;
    double seed_period = 0;
    double seed_offset = 0;

    // logs
    std::vector<PhaseErrorSample> phase_errors;
    std::vector<double> fb_periods;
    std::vector<double> lock_rises;

    std::priority_queue<Event, std::vector<Event>, Later> queue;
    std::uint64_t order = 0;

    State(const LoopParameters& parameters, std::uint64_t seed, double reference_phase)
        : p(parameters), context(new VerilatedContext), random(seed)
    {
        band_scale.fill(1.0);
        context->randSeed(int(seed & 0x7fffffff));
        ctrl.reset(new Vbowra_ctrl(context.get(), "bowra_ctrl"));
        reference_start = reference_phase;

        ctrl->ref_clk = 0;
        ctrl->rst_n = 0;
        ctrl->fb = 0;
        ctrl->pwin = 0;
        ctrl->reg_addr = 0;
        ctrl->reg_wdata = 0;
        ctrl->reg_we = 0;
        evaluate();
        divider_running = !pins.div_rst;
        divider_n = pins.n;
        if (divider_running)
            restart_divider();
        update_current();
    }

    ~State() { ctrl->final(); }

    // filter and ring

    FilterMode filter_mode() const
    {
        if (pins.sel != 0)
            return pins.bypass ? FilterMode::preset_bypass : FilterMode::preset;
        return pins.bypass ? FilterMode::bypass : FilterMode::normal;
    }

    double preset_tap() const
    {
        switch (pins.sel) {
        case 1: return p.preset_mid;
        case 2: return p.preset_low;
        case 3: return p.preset_high;
        default: return filter.vctrl;
        }
    }

    FilterState filter_after(const FilterState& start, double duration) const
    {
        Filter circuit{p.resistance, p.c1, p.c2};
        FilterState next = circuit.advance(start, filter_mode(), current, preset_tap(), duration);
        next.vctrl = std::clamp(next.vctrl, 0.0, p.vdd);
        return next;
    }

    double frequency_at(double vctrl) const
    {
        unsigned band = std::min<unsigned>(pins.band, band_count - 1);
        return p.ring_frequency(int(band), vctrl) * band_scale[band] * ring_scale;
    }

    double ring_frequency() const { return frequency_at(control); }

    int pump_code() const { return int(std::min<unsigned>(pins.code, code_count - 1)); }

    bool trim_active() const { return p.has_close_dynamics && pins.pump_en; }

    TrimState trim_after(const TrimState& start, double vctrl, double vctrl_change, double h) const
    {
        if (!trim_active())
            return TrimState{};
        int code = pump_code();
        TrimLoop loop{p.pump_dump_capacitance[code], p.pump_trim_proportional[code], p.pump_trim_integral[code],
                      p.pump_trim_lag[code]};
        return advance(loop, start, up, dn, p.pump_up(code, vctrl), p.pump_dn(code, vctrl), vctrl_change, h);
    }

    // Advances filter, lag, ring phase and the pump's trim by one step from the saved start.
    void step(const FilterState& start_filter, double start_control, double start_phase, const TrimState& start_trim,
              double h)
    {
        FilterState middle = filter_after(start_filter, h / 2);
        FilterState end = filter_after(start_filter, h);

        if (p.ring_lag <= 0) {
            ring_phase = start_phase + h / 6 * (frequency_at(start_filter.vctrl) + 4 * frequency_at(middle.vctrl)
                                                + frequency_at(end.vctrl));
            control = end.vctrl;
        } else {
            auto lag = [&](double vctrl, double lagged) { return (vctrl - lagged) / p.ring_lag; };
            double k1 = lag(start_filter.vctrl, start_control);
            double f1 = frequency_at(start_control);
            double c2 = start_control + h / 2 * k1;
            double k2 = lag(middle.vctrl, c2);
            double f2 = frequency_at(c2);
            double c3 = start_control + h / 2 * k2;
            double k3 = lag(middle.vctrl, c3);
            double f3 = frequency_at(c3);
            double c4 = start_control + h * k3;
            double k4 = lag(end.vctrl, c4);
            double f4 = frequency_at(c4);
            control = start_control + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4);
            ring_phase = start_phase + h / 6 * (f1 + 2 * f2 + 2 * f3 + f4);
        }
        filter = end;
        trim = trim_after(start_trim, start_filter.vctrl, end.vctrl - start_filter.vctrl, h);
    }

    double next_ring_event() const
    {
        if (!divider_running)
            return INFINITY;
        return fb_fall_pending ? std::min(next_fall, next_terminal) : next_terminal;
    }

    // Integrates up to limit, or up to the next fbdiv edge if that comes first (returns true then).
    bool integrate(double limit)
    {
        double longest = p.ring_lag > 0 ? std::min(ring_step, p.ring_lag / 2) : ring_step;
        while (time < limit) {
            double h = std::min(longest, limit - time);
            FilterState start_filter = filter;
            double start_control = control;
            double start_phase = ring_phase;
            TrimState start_trim = trim;
            double target = next_ring_event();

            step(start_filter, start_control, start_phase, start_trim, h);
            if (ring_phase < target) {
                time += h;
                if (trim_active())
                    update_current();
                continue;
            }

            double low = 0, high = h;
            double phase_low = start_phase, phase_high = ring_phase;
            double trial = h;
            for (int iteration = 0; iteration < 60; ++iteration) {
                trial = low + (target - phase_low) / (phase_high - phase_low) * (high - low);
                trial = std::clamp(trial, low, high);
                step(start_filter, start_control, start_phase, start_trim, trial);
                double miss = ring_phase - target;
                if (std::abs(miss) < crossing_tolerance)
                    break;
                if (miss < 0) {
                    low = trial;
                    phase_low = ring_phase;
                } else {
                    high = trial;
                    phase_high = ring_phase;
                }
            }
            ring_phase = target;
            time += trial;
            if (trim_active())
                update_current();
            return true;
        }
        return false;
    }

    void update_current()
    {
        double value = p.pump_leak;
        if (pins.pump_en) {
            int code = pump_code();
            if (up)
                value += p.pump_up(code, filter.vctrl) + trim.extra;
            if (dn)
                value -= p.pump_dn(code, filter.vctrl);
        }
        current = value;
    }

    // events

    void schedule(double at, EventType type, std::uint64_t generation = 0)
    {
        queue.push(Event{at, type, order++, generation});
    }

    double next_reference_edge() const
    {
        return reference_start + reference_half_cycles * p.reference_period() / 2;
    }

    void evaluate()
    {
        context->time(std::uint64_t(std::llround(time * picoseconds_per_second)));
        ctrl->eval();
        apply_outputs();
    }

    void apply_outputs()
    {
        ControllerOutputs next;
        next.band = ctrl->band;
        next.code = ctrl->code;
        next.n = ctrl->n;
        next.sel = ctrl->sel;
        next.bypass = ctrl->bypass;
        next.pfd_en = ctrl->pfd_en;
        next.pump_en = ctrl->pump_en;
        next.div_rst = ctrl->div_rst;
        next.out_en = ctrl->out_en;
        next.lock = ctrl->lock;
        ControllerOutputs previous = pins;
        pins = next;

        if (next.lock && !previous.lock)
            lock_rises.push_back(time);

        if (next.sel != 0 && next.sel != previous.sel)
            filter.vctrl = preset_tap();
        if (next.sel != 0 && next.bypass)
            filter.vz = filter.vctrl;
        if (next.sel == 0 && next.bypass && !previous.bypass)
            filter = Filter{p.resistance, p.c1, p.c2}.short_resistor(filter);

        if (!next.pfd_en && previous.pfd_en) {
            up = dn = false;
            ++pfd_generation;
            pwin = false;
            ctrl->pwin = 0;
        }

        // The cell's reset clears its output flip-flop at once, so an fb edge still inside div.delay_s
        // never leaves it and fb stays low over the hold. A rise landing after div_rst would otherwise
        // leave fb high, and the first edge after the restart would be lost to the controller's count.
        if (next.div_rst && !previous.div_rst) {
            divider_running = false;
            have_last_terminal = false;
            fb_fall_pending = false;
            ++divider_generation;
            rise_queued = INFINITY;
            if (fb)
                schedule(time, EventType::fb_fall, divider_generation);
        }
        if (!next.div_rst && previous.div_rst) {
            divider_running = true;
            restart_divider();
            if (seed_armed && next.sel == 0 && next.pfd_en)
                apply_seed();
        }

        // The trim starts from rest when the pump is enabled. The release step comes after the seed,
        // which holds for the ring at the preset's own level, and the dump node does not follow it.
        if (!next.pump_en)
            trim = TrimState{};
        if (previous.sel != 0 && previous.bypass && next.sel == 0 && !next.bypass && p.has_close_dynamics) {
            filter.vctrl = std::clamp(filter.vctrl + p.preset_release_step, 0.0, p.vdd);
            filter.vz += p.preset_release_step;
            if (trim_active())
                trim.dump -= p.preset_release_step;
        }
        update_current();
    }

    // fbdiv presets its first three counter stages, which makes up for the two flip-flops that retime rst and
    // the one that retimes fb, so its first fb edge is the Nth ring edge after rst falls (row fbdiv_restart_cycles)
    void restart_divider()
    {
        divider_n = std::max(1u, pins.n);
        next_terminal = std::floor(ring_phase) + divider_n;
        fb_fall_pending = false;
        have_last_terminal = false;
    }

    // The close as the transistors saw it: the ring's open-loop fb period and fb's first offset.
    void apply_seed()
    {
        seed_armed = false;
        control = filter.vctrl;
        double wanted = divider_n / seed_period;
        ring_scale = 1;
        ring_scale = wanted / frequency_at(control);

        double period = p.reference_period();
        double reference = next_reference_edge();
        if (reference_level)
            reference += period / 2;
        while (reference <= time)
            reference += period;
        double ring_edge = reference + seed_offset - p.divider_delay;
        while (ring_edge <= time)
            ring_edge += period;
        ring_phase = next_terminal - (ring_edge - time) * wanted;
    }

    void ring_event()
    {
        if (fb_fall_pending && next_fall <= next_terminal && ring_phase >= next_fall) {
            fb_fall_pending = false;
            schedule(time + p.divider_delay, EventType::fb_fall, divider_generation);
            return;
        }

        double terminal = next_terminal;
        if (have_last_terminal)
            fb_periods.push_back(terminal - last_terminal);
        have_last_terminal = true;
        last_terminal = terminal;

        schedule(time + p.divider_delay, EventType::fb_rise, divider_generation);
        rise_queued = time + p.divider_delay;
        double at_pfd = time + p.divider_delay + phase_offset;
        if (phase_jitter > 0)
            at_pfd += phase_jitter * normal(random);
        schedule(std::max(at_pfd, time), EventType::pfd_fb, divider_generation);

        if (pins.out_en != outdiv_enabled) {
            outdiv_enabled = pins.out_en;
            outdiv_start = terminal;
        }

        divider_n = std::max(1u, pins.n);
        next_fall = terminal + std::max(1u, divider_n / 2);
        fb_fall_pending = true;
        next_terminal = terminal + divider_n;
    }

    void reference_event()
    {
        reference_level = !reference_level;
        ++reference_half_cycles;

        if (reference_level) {
            ++rising_edges;
            if (pins.pfd_en && !up) {
                up = true;
                up_time = time;
                if (dn)
                    arm_reset();
            }
            update_current();
            if (outdiv_enabled) {
                double f = ring_frequency();
                double cycles = 2 * std::ceil((ring_phase - outdiv_start) / 2) + outdiv_start - ring_phase;
                clk_out_phase = cycles / f;
            } else {
                clk_out_phase = -1;
            }
        }

        ctrl->ref_clk = reference_level;
        evaluate();
    }

    void queued_event(const Event& event)
    {
        // fb edges from before a hold
        bool divider_event = event.type == EventType::fb_rise || event.type == EventType::fb_fall
                             || event.type == EventType::pfd_fb;
        if (divider_event && event.generation != divider_generation)
            return;

        switch (event.type) {
        case EventType::fb_rise:
            fb = true;
            rise_queued = INFINITY;
            if (swallow_pending > 0) {
                --swallow_pending;
                swallowing = true;
            }
            drive_controller_fb();
            break;
        case EventType::fb_fall:
            if (!fb)
                break;
            fb = false;
            swallowing = false;
            drive_controller_fb();
            if (extra_waiting) {
                extra_waiting = false;
                schedule(time + extra_width, EventType::extra_try);
            }
            break;
        case EventType::extra_try:
            try_extra_pulse();
            break;
        case EventType::extra_fall:
            extra_level = false;
            drive_controller_fb();
            break;
        case EventType::pfd_fb:
            if (pins.pfd_en && !dn) {
                dn = true;
                dn_time = time;
                if (up)
                    arm_reset();
                update_current();
            }
            break;
        case EventType::pfd_reset:
            if (event.generation != pfd_generation || !(up && dn))
                break;
            up = dn = false;
            finish_cycle();
            update_current();
            break;
        case EventType::pfd_up_clear:
        case EventType::pfd_dn_clear:
            if (event.generation != pfd_generation)
                break;
            {
                bool& output = event.type == EventType::pfd_up_clear ? up : dn;
                if (!output)
                    break;
                output = false;
            }
            if (!up && !dn)
                finish_cycle();
            update_current();
            break;
        }
    }

    // With both outputs set, the reset clears each after the PFD's own width for this skew, or both
    // after the reset width when no widths were measured.
    void arm_reset()
    {
        if (!p.has_close_dynamics || p.pfd_skew.empty()) {
            schedule(time + p.reset_width, EventType::pfd_reset, pfd_generation);
            return;
        }
        double skew = dn_time - up_time;
        schedule(time + p.pfd_up_clear(skew), EventType::pfd_up_clear, pfd_generation);
        schedule(time + p.pfd_dn_clear(skew), EventType::pfd_dn_clear, pfd_generation);
    }

    void finish_cycle()
    {
        double error = dn_time - up_time;
        phase_errors.push_back(PhaseErrorSample{up_time, error});
        pwin = std::abs(error) <= p.pwin_window / 2;
        ctrl->pwin = pwin;
    }

    // An extra pulse is placed only where fb is low long enough, so that it never merges with a
    // real pulse; otherwise it waits until just after the real pulse falls.
    void try_extra_pulse()
    {
        if (extra_pending <= 0)
            return;
        double next_rise = rise_queued;
        if (divider_running)
            next_rise = std::min(next_rise, time + (next_terminal - ring_phase) / ring_frequency() + p.divider_delay);
        if (fb || next_rise < time + extra_width + extra_clearance) {
            extra_waiting = true;
            return;
        }
        --extra_pending;
        extra_level = true;
        drive_controller_fb();
        schedule(time + extra_width, EventType::extra_fall);
        if (extra_pending > 0)
            schedule(time + extra_spacing, EventType::extra_try);
    }

    void drive_controller_fb()
    {
        bool level = (fb && !swallowing) || extra_level;
        if (level == bool(ctrl->fb))
            return;
        ctrl->fb = level;
        evaluate();
    }

    // Runs to the end time, or until the condition holds after an event.
    bool run(double end, const std::function<bool()>& condition)
    {
        while (true) {
            double reference = next_reference_edge();
            double queued = queue.empty() ? INFINITY : queue.top().time;
            double limit = std::min({reference, queued, end});

            if (integrate(limit)) {
                ring_event();
            } else if (limit == queued) {
                Event event = queue.top();
                queue.pop();
                queued_event(event);
            } else if (limit == reference) {
                reference_event();
            } else {
                return false;
            }
            if (condition && condition())
                return true;
        }
    }

    void run_to_rising_edge()
    {
        long target = rising_edges + 1;
        run(INFINITY, [&] { return rising_edges >= target; });
    }
};

Loop::Loop(const LoopParameters& parameters, std::uint64_t seed, double reference_phase)
    : state_(new State(parameters, seed, reference_phase))
{
}

Loop::~Loop() = default;

void Loop::set_reset(bool asserted)
{
    State& s = *state_;
    if (s.reset_asserted && !asserted)
        s.release_time = s.time;
    s.reset_asserted = asserted;
    s.ctrl->rst_n = asserted ? 0 : 1;
    s.evaluate();
}

double Loop::reset_release_time() const { return state_->release_time; }

void Loop::write(Register address, unsigned data) { write_raw(unsigned(address), data); }

unsigned Loop::read(Register address) { return read_raw(unsigned(address)); }

void Loop::write_raw(unsigned address, unsigned data)
{
    State& s = *state_;
    s.ctrl->reg_addr = address & 7u;
    s.ctrl->reg_wdata = data & 0xffu;
    s.ctrl->reg_we = 1;
    s.evaluate();
    s.run_to_rising_edge();
    s.ctrl->reg_we = 0;
    s.evaluate();
}

unsigned Loop::read_raw(unsigned address)
{
    State& s = *state_;
    s.ctrl->reg_addr = address & 7u;
    s.ctrl->reg_we = 0;
    s.evaluate();
    s.run_to_rising_edge();
    return s.ctrl->reg_rdata;
}

unsigned Loop::peek(Register address)
{
    State& s = *state_;
    unsigned previous = s.ctrl->reg_addr;
    s.ctrl->reg_addr = unsigned(address) & 7u;
    s.ctrl->eval();
    unsigned data = s.ctrl->reg_rdata;
    s.ctrl->reg_addr = previous;
    s.ctrl->eval();
    return data;
}

unsigned Loop::status() { return peek(Register::status); }

void Loop::run_for(double duration)
{
    state_->run(state_->time + duration, nullptr);
}

bool Loop::run_until(const std::function<bool(const Loop&)>& condition, double timeout)
{
    if (condition(*this))
        return true;
    return state_->run(state_->time + timeout, [&] { return condition(*this); });
}

double Loop::time() const { return state_->time; }
ControllerOutputs Loop::outputs() const { return state_->pins; }
bool Loop::lock() const { return state_->pins.lock; }
unsigned Loop::band() const { return state_->pins.band; }
unsigned Loop::code() const { return state_->pins.code; }
double Loop::vctrl() const { return state_->filter.vctrl; }
double Loop::vz() const { return state_->filter.vz; }
double Loop::ring_frequency() const { return state_->ring_frequency(); }
double Loop::pump_current() const { return state_->current; }
bool Loop::pwin() const { return state_->pwin; }
const std::vector<PhaseErrorSample>& Loop::phase_errors() const { return state_->phase_errors; }
const std::vector<double>& Loop::fb_periods() const { return state_->fb_periods; }
const std::vector<double>& Loop::lock_rise_times() const { return state_->lock_rises; }
double Loop::clk_out_phase() const { return state_->clk_out_phase; }

void Loop::clear_logs()
{
    state_->phase_errors.clear();
    state_->fb_periods.clear();
    state_->lock_rises.clear();
}

void Loop::set_phase_offset(double seconds) { state_->phase_offset = seconds; }
void Loop::set_phase_jitter(double rms_seconds) { state_->phase_jitter = std::max(0.0, rms_seconds); }
void Loop::set_ring_scale(double factor) { state_->ring_scale = factor; }

void Loop::set_band_scale(int band, double factor)
{
    state_->band_scale.at(size_t(band)) = factor;
}

void Loop::set_ring_phase(double cycles)
{
    State& s = *state_;
    double shift = cycles - (s.ring_phase - std::floor(s.ring_phase));
    s.ring_phase += shift;
    if (s.divider_running && s.ring_phase >= s.next_terminal)
        s.next_terminal = std::floor(s.ring_phase) + 1 + s.divider_n;
}

void Loop::add_controller_fb_pulses(int count)
{
    State& s = *state_;
    if (count < 0) {
        s.swallow_pending += -count;
        return;
    }

    double falling = s.next_reference_edge();
    if (!s.reference_level)
        falling += s.p.reference_period() / 2;
    if (count > 0 && s.extra_pending == 0 && !s.extra_waiting)
        s.schedule(falling + 2e-9, EventType::extra_try);
    s.extra_pending += count;
}

void Loop::seed_close(double fb_period, double first_offset)
{
    State& s = *state_;
    s.seed_armed = fb_period > 0;
    s.seed_period = fb_period;
    s.seed_offset = first_offset;
}

}  // namespace bowra
