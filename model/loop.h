// Event-driven model of the BOWRA loop around the Verilated controller
#pragma once

#include <cstdint>
#include <functional>
#include <memory>
#include <vector>

#include "parameters.h"

namespace bowra {

enum class Register : unsigned { ctrl = 0, div = 1, band = 2, code = 3, status = 4, gain = 5 };

namespace ctrl_bits {
constexpr unsigned enable = 1u << 0;
constexpr unsigned auto_recal = 1u << 1;
constexpr unsigned force_band = 1u << 2;
constexpr unsigned force_code = 1u << 3;
constexpr unsigned out_en_on_lock = 1u << 4;
}  // namespace ctrl_bits

namespace status_bits {
constexpr unsigned lock = 1u << 0;
constexpr unsigned lock_lost = 1u << 1;
constexpr unsigned cal_fail = 1u << 2;
constexpr unsigned trim_sat = 1u << 3;
constexpr unsigned bad_n = 1u << 4;
constexpr unsigned state_shift = 5;
}  // namespace status_bits

// The controller's output pins as the plant last saw them
struct ControllerOutputs {
    unsigned band = 0;
    unsigned code = 0;
    unsigned n = 0;
    unsigned sel = 0;
    bool bypass = false;
    bool pfd_en = false;
    bool pump_en = false;
    bool div_rst = false;
    bool out_en = false;
    bool lock = false;
};

// One PFD cycle: the reference edge and fb's offset from it at the PFD (positive when fb is late).
// The forced offset and the jitter of the test hooks are included.
struct PhaseErrorSample {
    double time = 0;
    double error = 0;
};

class Loop {
public:
    // Time starts at 0 with rst_n low. The first reference rising edge comes at reference_phase.
    Loop(const LoopParameters& parameters, std::uint64_t seed, double reference_phase = 0);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // reset and register bus
    void set_reset(bool asserted);
    double reset_release_time() const;
    void write(Register address, unsigned data);  // returns after the ref_clk rising edge that takes it
    unsigned read(Register address);              // reg_rdata after the next ref_clk rising edge
    void write_raw(unsigned address, unsigned data);
    unsigned read_raw(unsigned address);
    unsigned peek(Register address);  // reg_rdata now, without a clock edge
    unsigned status();                // STATUS by peek

    // running, with the condition checked after every event
    void run_for(double duration);
    bool run_until(const std::function<bool(const Loop&)>& condition, double timeout);
    double time() const;

    // observed state
    ControllerOutputs outputs() const;
    bool lock() const;
    unsigned band() const;
    unsigned code() const;
    double vctrl() const;
    double vz() const;
    double ring_frequency() const;  // at this instant, lag and scales included
    double pump_current() const;    // into vctrl, leak included
    bool pwin() const;
    const std::vector<PhaseErrorSample>& phase_errors() const;
    const std::vector<double>& fb_periods() const;  // ring cycles between fb edges, restarts excluded
    const std::vector<double>& lock_rise_times() const;
    double clk_out_phase() const;                   // last ref rising edge to the next clk_out rising edge, s; -1 when stopped
    void clear_logs();

    // test hooks
    void set_phase_offset(double seconds);  // added to fb at the PFD and pwin only
    void set_phase_jitter(double rms_seconds);
    void set_ring_scale(double factor);
    void set_band_scale(int band, double factor);
    void set_ring_phase(double cycles);  // fraction of a ring cycle, before reset release

    // On the controller's fb pin only (not the PFD, pwin or fbdiv): count > 0 adds that many 0.5 ns
    // pulses, 1 ns apart, from 2 ns after the next ref_clk falling edge, each where fb is low (one
    // that would meet a real fb pulse waits until 0.5 ns after it falls); count < 0 swallows that
    // many of the next fb pulses.
    void add_controller_fb_pulses(int count);

    // Seeds the close as the loop bench sees it on transistors: from the next close on, the ring's
    // open-loop fb period at the preset vctrl is fb_period and fb's first edge comes
    // first_offset after a reference edge.
    void seed_close(double fb_period, double first_offset);

private:
    struct State;
    std::unique_ptr<State> state_;
};

}  // namespace bowra
