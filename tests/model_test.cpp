#include <cmath>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "filter.h"
#include "linear.h"
#include "loop.h"
#include "parameters.h"
#include "trim.h"

using namespace bowra;

namespace {

const double pi = 3.14159265358979323846;
const std::string cases = std::string(CASES_DIR) + "/model/";

LoopParameters typical() { return read_parameters(cases + "params_tt.txt"); }

std::string refusal(const std::string& file)
{
    try {
        read_parameters(cases + file);
    } catch (const ParameterError& error) {
        return error.what();
    }
    return "";
}

void expect_refused(const std::string& file, const std::string& text)
{
    std::string message = refusal(file);
    EXPECT_NE(message.find(text), std::string::npos) << message;
}

// Fine RK4 of the filter's two node equations, independent of the closed form
FilterState integrate_filter(const Filter& filter, FilterState state, double current, double duration)
{
    const int steps = 200000;
    double h = duration / steps;
    auto slope = [&](const FilterState& s) {
        double branch = (s.vctrl - s.vz) / filter.resistance;
        return FilterState{(current - branch) / filter.c2, branch / filter.c1};
    };
    for (int i = 0; i < steps; ++i) {
        FilterState k1 = slope(state);
        FilterState k2 = slope({state.vctrl + h / 2 * k1.vctrl, state.vz + h / 2 * k1.vz});
        FilterState k3 = slope({state.vctrl + h / 2 * k2.vctrl, state.vz + h / 2 * k2.vz});
        FilterState k4 = slope({state.vctrl + h * k3.vctrl, state.vz + h * k3.vz});
        state.vctrl += h / 6 * (k1.vctrl + 2 * k2.vctrl + 2 * k3.vctrl + k4.vctrl);
        state.vz += h / 6 * (k1.vz + 2 * k2.vz + 2 * k3.vz + k4.vz);
    }
    return state;
}

}  // namespace

// filter

TEST(Filter, ConstantCurrentLongAfter)
{
    // 10 uA for 100 ns into R 8 kohm, C1 24 pF, C2 0.75 pF from rest:
    // vctrl = I t / (C1 + C2) + I R (C1 / (C1 + C2))^2 = 40.404 mV + 75.225 mV
    // vz = I t / (C1 + C2) - C2 / (C1 + C2) I R C1 / (C1 + C2) = 40.404 mV - 2.351 mV
    Filter filter{8000, 24e-12, 0.75e-12};
    FilterState end = filter.advance({0, 0}, FilterMode::normal, 10e-6, 0, 100e-9);
    EXPECT_NEAR(end.vctrl, 0.115629, 2e-6);
    EXPECT_NEAR(end.vz, 0.0380532, 2e-6);
}

TEST(Filter, ConstantCurrentAgainstIntegration)
{
    Filter filter{8000, 24e-12, 0.75e-12};
    for (double duration : {0.2e-9, 3e-9, 20e-9}) {
        FilterState start{0.5, 0.45};
        FilterState exact = filter.advance(start, FilterMode::normal, -30e-6, 0, duration);
        FilterState numeric = integrate_filter(filter, start, -30e-6, duration);
        EXPECT_NEAR(exact.vctrl, numeric.vctrl, 1e-9) << duration;
        EXPECT_NEAR(exact.vz, numeric.vz, 1e-9) << duration;
    }
}

TEST(Filter, ChargeSharingAtOneTimeConstant)
{
    // vctrl at 1 V, vz at 0, no current: tau = R C1 C2 / (C1 + C2) = 5.818 ns, and at tau
    // vctrl = (C2 + C1 / e) / (C1 + C2) = 0.387035 V, settling to C2 / (C1 + C2) = 0.030303 V.
    Filter filter{8000, 24e-12, 0.75e-12};
    double tau = 8000 * 24e-12 * 0.75e-12 / 24.75e-12;
    EXPECT_NEAR(filter.advance({1, 0}, FilterMode::normal, 0, 0, tau).vctrl, 0.387035, 1e-6);
    EXPECT_NEAR(filter.advance({1, 0}, FilterMode::normal, 0, 0, 1e-6).vctrl, 0.030303, 1e-6);
    EXPECT_NEAR(filter.advance({1, 0}, FilterMode::normal, 0, 0, 1e-6).vz, 0.030303, 1e-6);
}

TEST(Filter, PresetHoldsVctrlAndChargesC1)
{
    // vz reaches 1 - 1/e of the way to the tap after R C1 = 192 ns
    Filter filter{8000, 24e-12, 0.75e-12};
    FilterState end = filter.advance({0.3, 0.3}, FilterMode::preset, 40e-6, 0.575, 192e-9);
    EXPECT_DOUBLE_EQ(end.vctrl, 0.575);
    EXPECT_NEAR(end.vz, 0.575 - 0.275 / std::exp(1.0), 1e-9);
    FilterState held = filter.advance({0.3, 0.2}, FilterMode::preset_bypass, 40e-6, 0.40, 1e-9);
    EXPECT_DOUBLE_EQ(held.vctrl, 0.40);
    EXPECT_DOUBLE_EQ(held.vz, 0.40);
}

// linear loop

namespace {

// C1 = 15 C2, so the phase peaks at four times the zero, atan(4) - atan(1/4) = 61.928 degrees.
// The pump current puts the crossover there: |G| = Icp Kvco / (N (C1 + C2) w^2) * 4 = 1.
LinearLoop hand_worked()
{
    LinearLoop loop;
    loop.resistance = 8000;
    loop.c1 = 24e-12;
    loop.c2 = 1.6e-12;
    loop.kvco = 1e9;
    loop.divide = 10;
    loop.reference_frequency = 100e6;
    loop.delay = 0;
    loop.lag = 0;
    loop.sampling = false;
    double omega = 4 / (loop.resistance * loop.c1);
    loop.pump_current = loop.divide * (loop.c1 + loop.c2) * omega * omega / (4 * loop.kvco);
    return loop;
}

const double hand_crossover = 4 / (8000 * 24e-12) / (2 * pi);  // 3.3157 MHz

}  // namespace

TEST(LinearLoop, HandWorkedCrossoverAndMargin)
{
    LinearLoop loop = hand_worked();
    EXPECT_NEAR(loop.pump_current, 27.78e-6, 0.01e-6);
    EXPECT_NEAR(loop.crossover(), hand_crossover, hand_crossover * 1e-6);
    EXPECT_NEAR(loop.phase_margin(), 61.9275, 1e-3);
}

TEST(LinearLoop, DelaySamplingAndLagTakeMargin)
{
    // 1.5 ns costs 360 fc tau = 1.790 degrees; sampling adds 5 ns (5.968 degrees);
    // a 1.5 ns lag costs atan(w tau) = 1.790 degrees and moves fc by 0.05%.
    LinearLoop loop = hand_worked();
    loop.delay = 1.5e-9;
    EXPECT_NEAR(loop.phase_margin(), 61.9275 - 1.7905, 2e-3);
    loop.sampling = true;
    EXPECT_NEAR(loop.phase_margin(), 61.9275 - 1.7905 - 5.9683, 2e-3);
    loop.lag = 1.5e-9;
    EXPECT_NEAR(loop.phase_margin(), 61.9275 - 1.7905 - 5.9683 - 1.790, 5e-3);
    EXPECT_NEAR(loop.crossover(), hand_crossover, hand_crossover * 1e-3);
}

TEST(LinearLoop, PhaseSumMatchesComplexGain)
{
    LinearLoop loop = hand_worked();
    loop.delay = 1.5e-9;
    loop.lag = 1e-9;
    for (double f : {1e5, 1e6, 4e6, 2e7}) {
        double from_gain = std::arg(loop.open_loop_gain(f)) * 180 / pi;
        double difference = std::remainder(loop.open_loop_phase(f) - from_gain, 360.0);
        EXPECT_NEAR(difference, 0, 1e-9) << f;
    }
}

TEST(LinearLoop, CrossoverScalesWithPumpCurrent)
{
    // Between zero and pole |G| falls as 1/f, so twice the current gives about twice fc.
    LinearLoop loop = hand_worked();
    loop.c2 = 0.1e-12;
    loop.pump_current = 30e-6;
    double single = loop.crossover();
    loop.pump_current = 60e-6;
    EXPECT_NEAR(loop.crossover() / single, 2.0, 0.15);
    // fc = Icp R Kvco / (2 pi N) when C2 is small
    EXPECT_NEAR(loop.crossover(), 60e-6 * 8000 * 1e9 / (2 * pi * 10), 0.05 * 7.64e6);
}

// integrated jitter

TEST(Jitter, KnownSpectra)
{
    // L = -100 dBc/Hz at 1 MHz falling as 1/f^2, so S = 2 * 100 / f^2 and
    // sigma = sqrt(200 (1/10 kHz - 1/50 MHz)) / (2 pi 1 GHz) = 22.506 ps
    auto slope = [](double f) { return 200.0 / (f * f); };
    EXPECT_NEAR(integrated_jitter(slope, 1e9, 10e3, 50e6), 22.506e-12, 0.005e-12);

    // flat 1e-12 rad^2/Hz: sqrt(1e-12 * 49.99e6) / (2 pi 1 GHz) = 1.1253 ps, half at 2 GHz
    auto flat = [](double) { return 1e-12; };
    EXPECT_NEAR(integrated_jitter(flat, 1e9, 10e3, 50e6), 1.1253e-12, 0.0005e-12);
    EXPECT_NEAR(integrated_jitter(flat, 2e9, 10e3, 50e6), 0.56266e-12, 0.0005e-12);
}

TEST(Jitter, RingNoiseFreeAboveBandwidth)
{
    // With no loop gain the ring term is its free-running jitter: -93 dBc/Hz at 1 MHz, no flicker.
    LoopParameters p = typical();
    p.ring_flicker_corner = 0;
    LinearLoop loop = hand_worked();
    loop.pump_current = 1e-15;
    double white = std::pow(10.0, -9.3) * 1e12;
    double expected = std::sqrt(2 * white * (1 / 10e3 - 1 / 50e6)) / (2 * pi * 1e9);
    EXPECT_NEAR(estimate_jitter(loop, p, 1e9).ring, expected, expected * 1e-3);
}

TEST(Jitter, SourcesMatchTheFirstEstimate)
{
    // The same loop through the first jitter estimate's Python code (Loop and jitter_ps, with
    // L = S / 2 for R and pump) gives ring 3.9379, R 1.1850 and pump 2.6492 ps, and 62.118 degrees.
    LoopParameters p = typical();
    LinearLoop loop;
    loop.kvco = 1e9;
    loop.pump_current = 35e-6;
    loop.resistance = 8000;
    loop.c1 = 24e-12;
    loop.c2 = 0.75e-12;
    loop.divide = 10;
    loop.reference_frequency = 100e6;
    loop.delay = 150e-12;
    loop.lag = 0;
    JitterEstimate estimate = estimate_jitter(loop, p, 1e9);
    EXPECT_NEAR(estimate.ring, 3.9379e-12, 0.004e-12);
    EXPECT_NEAR(estimate.resistor, 1.1850e-12, 0.002e-12);
    EXPECT_NEAR(estimate.pump, 2.6492e-12, 0.003e-12);
    EXPECT_NEAR(loop.phase_margin(), 62.118, 0.01);
}

// parameter file

TEST(Parameters, ReadsTypicalFile)
{
    LoopParameters p = typical();
    EXPECT_EQ(p.corner, "tt");
    EXPECT_DOUBLE_EQ(p.vdd, 1.2);
    EXPECT_DOUBLE_EQ(p.resistance, 8000);
    EXPECT_EQ(p.ring_vctrl.size(), 25u);
    EXPECT_GT(p.ring_frequency(0, 0.575), p.ring_frequency(15, 0.575));
    EXPECT_NEAR(p.pump_dn(7, 0.5) / p.pump_dn(0, 0.5), std::pow(1.17, 7), 1e-3);
}

TEST(Parameters, RefusesMissingFile)
{
    expect_refused("no_such_params.txt", "no_such_params.txt: cannot open parameter file");
}

TEST(Parameters, RefusesGarbledNumber)
{
    expect_refused("params_garbled.txt", "params_garbled.txt:53: key 'lpf.c1_f', '24e-1x2' is not a number");
}

TEST(Parameters, RefusesMissingKey)
{
    expect_refused("params_missing_key.txt", "missing key 'lpf.c1_f'");
}

TEST(Parameters, RefusesShortList)
{
    expect_refused("params_short_list.txt", "params_short_list.txt:12: key 'ring.band3.f_hz' holds 24 numbers, its grid holds 25");
}

TEST(Parameters, ReadsCloseKeys)
{
    LoopParameters p = typical();
    EXPECT_TRUE(p.has_close_dynamics);
    EXPECT_DOUBLE_EQ(p.pump_trim_proportional[3], 176.2e-6);
    EXPECT_DOUBLE_EQ(p.pump_trim_integral[0], 1347);
    EXPECT_DOUBLE_EQ(p.pump_trim_lag[5], 5.34e-9);
    EXPECT_DOUBLE_EQ(p.pump_dump_capacitance[7], 1.874e-12);
    EXPECT_DOUBLE_EQ(p.preset_release_step, -0.0111);
    ASSERT_EQ(p.pfd_skew.size(), 11u);
    EXPECT_DOUBLE_EQ(p.pfd_up_width[10], 735.8e-12);
    EXPECT_DOUBLE_EQ(p.pfd_dn_width[0], 728.1e-12);
}

// Clear times run from the later input edge: the leading output's width less the skew
TEST(Parameters, PfdClearTimes)
{
    LoopParameters p = typical();
    EXPECT_NEAR(p.pfd_up_clear(100e-12), 232.9e-12, 1e-16);
    EXPECT_NEAR(p.pfd_dn_clear(100e-12), 199.5e-12, 1e-16);
    EXPECT_NEAR(p.pfd_up_clear(-100e-12), 198.6e-12, 1e-16);
    EXPECT_NEAR(p.pfd_dn_clear(-100e-12), 226.7e-12, 1e-16);
    EXPECT_NEAR(p.pfd_up_clear(75e-12), (278.1e-12 + 332.9e-12) / 2 - 75e-12, 1e-16);
    EXPECT_NEAR(p.pfd_up_clear(0), 225.7e-12, 1e-16);
    EXPECT_NEAR(p.pfd_dn_clear(0), 223.4e-12, 1e-16);

    // beyond the grid the leading side keeps its last stretch and the lagging side its last width
    EXPECT_NEAR(p.pfd_up_clear(1e-9), 235.8e-12, 1e-16);
    EXPECT_NEAR(p.pfd_dn_clear(1e-9), 195.7e-12, 1e-16);
    EXPECT_NEAR(p.pfd_dn_clear(-1e-9), 228.1e-12, 1e-16);
    EXPECT_NEAR(p.pfd_up_clear(-1e-9), 193.6e-12, 1e-16);
}

TEST(Parameters, PfdGainNearLock)
{
    // (242.9 - 211.6) ps at +20 ps and (211.7 - 238.2) ps at -20 ps
    EXPECT_NEAR(typical().pfd_gain(), (31.3 + 26.5) / 40, 1e-9);
    EXPECT_DOUBLE_EQ(read_parameters(cases + "params_no_close.txt").pfd_gain(), 1.0);
}

TEST(LinearLoop, DetectorGainScalesTheLoop)
{
    LoopParameters p = typical();
    LinearLoop loop = linear_loop(p, 4, 4, 0.55, 10);
    EXPECT_NEAR(loop.detector_gain, 1.445, 1e-9);
    LinearLoop plain = loop;
    plain.detector_gain = 1;
    EXPECT_NEAR(std::abs(loop.open_loop_gain(4e6)) / std::abs(plain.open_loop_gain(4e6)), 1.445, 1e-9);
    EXPECT_GT(loop.crossover(), 1.2 * plain.crossover());
}

TEST(Parameters, RefusesGarbledPfdWidths)
{
    expect_refused("params_garbled_pfd.txt", "params_garbled_pfd.txt:98: key 'pfd.dn_width_s', '195.2e-1x2' is not a number");
    expect_refused("params_part_pfd.txt", "missing key 'pfd.up_width_s'");
    expect_refused("params_pfd_one_sign.txt", "params_pfd_one_sign.txt:96: key 'pfd.skew_s' must hold skews of both signs");
    expect_refused("params_pfd_short_pulse.txt",
                   "params_pfd_short_pulse.txt:97: key 'pfd.up_width_s' ends a pulse before the later input edge");
}

TEST(Parameters, CloseKeysAsAGroup)
{
    LoopParameters p = read_parameters(cases + "params_no_close.txt");
    EXPECT_FALSE(p.has_close_dynamics);
    try {
        read_parameters(cases + "params_no_close.txt", NoiseKeys::required, CloseKeys::required);
        ADD_FAILURE() << "a file without the close keys was read as complete";
    } catch (const ParameterError& error) {
        EXPECT_NE(std::string(error.what()).find("missing key 'preset.release_step_v'"), std::string::npos)
            << error.what();
    }
    expect_refused("params_part_close.txt", "missing key 'pump.code3.trim_lag_s'");
}

TEST(Parameters, RefusesGarbledTrim)
{
    expect_refused("params_garbled_trim.txt", "params_garbled_trim.txt:82: key 'pump.code5.trim_a_per_v', '22O.1e-6' is not a number");
    expect_refused("params_negative_lag.txt", "params_negative_lag.txt:88: key 'pump.code6.trim_lag_s' must be positive");
}

// pump trim loop

namespace {

TrimState hold(const TrimLoop& loop, TrimState state, bool up, bool dn, double current, double duration)
{
    const double h = 10e-12;
    for (int i = 0; i < int(std::lround(duration / h)); ++i)
        state = advance(loop, state, up, dn, current, current, 0, h);
    return state;
}

}  // namespace

TEST(Trim, PulsesMoveTheDumpNode)
{
    // 26 uA up for 2 ns with no gain: the dump node falls by I t / C = 26 mV on 2 pF, and a dn
    // pulse as long gives it back
    TrimLoop loop{2e-12, 0, 0, 5e-9};
    TrimState state = hold(loop, {}, true, false, 26e-6, 2e-9);
    EXPECT_NEAR(state.dump, -26e-3, 1e-9);
    EXPECT_DOUBLE_EQ(state.extra, 0);
    state = hold(loop, state, false, true, 26e-6, 2e-9);
    EXPECT_NEAR(state.dump, 0, 1e-9);
}

TEST(Trim, GainsAndLag)
{
    // The dump node held 10 mV low (1 F, so the trim cannot move it). 100 uA/V through a 5 ns lag
    // gives 1 uA (1 - 1/e) = 0.632 uA after 5 ns, more up current. 2000 A/V/s alone with a 1 ps lag
    // ramps at 20 uA/us, 0.2 uA after 10 ns.
    TrimState low{-10e-3, 0, 0};
    TrimState proportional = hold(TrimLoop{1.0, 100e-6, 0, 5e-9}, low, false, false, 0, 5e-9);
    EXPECT_NEAR(proportional.extra, 1e-6 * (1 - std::exp(-1.0)), 1e-10);
    TrimState integral = hold(TrimLoop{1.0, 0, 2000, 1e-12}, low, false, false, 0, 10e-9);
    EXPECT_NEAR(integral.extra, 0.2e-6, 1e-10);
}

TEST(Trim, OutMovesAgainstTheDumpNode)
{
    TrimLoop loop{2e-12, 0, 0, 5e-9};
    TrimState state = advance(loop, {}, false, false, 26e-6, 26e-6, 5e-3, 10e-12);
    EXPECT_NEAR(state.dump, -5e-3, 1e-12);
}

TEST(Trim, PulseAnswerAtTypical)
{
    // The pump bench at tt, code 3 (schematic): 2 ns at 26.6 uA with out held at 0.575 V takes the
    // dump node to -26.8 mV 0.5 ns after the pulse and -11.6 mV 11 ns after it. The fitted loop
    // must give both within 1.5 mV.
    LoopParameters p = typical();
    TrimLoop loop{p.pump_dump_capacitance[3], p.pump_trim_proportional[3], p.pump_trim_integral[3], p.pump_trim_lag[3]};
    TrimState state = hold(loop, {}, true, false, 26.6e-6, 2e-9);
    state = hold(loop, state, false, false, 26.6e-6, 0.5e-9);
    EXPECT_NEAR(state.dump, -26.8e-3, 1.5e-3);
    state = hold(loop, state, false, false, 26.6e-6, 10.5e-9);
    EXPECT_NEAR(state.dump, -11.6e-3, 1.5e-3);
    EXPECT_GT(state.extra, 0);
}

// event model against the linear loop

namespace {

struct StepRun {
    std::vector<PhaseErrorSample> errors;
    double close = 0;
};

// band 7 and code 5 forced, run until the controller closes the loop with the seeded offset
void close_forced(Loop& loop, double offset)
{
    loop.set_reset(true);
    loop.run_for(2e-9);
    loop.set_reset(false);
    loop.run_for(30e-9);
    loop.write(Register::band, 7);
    loop.write(Register::code, 5);
    loop.write(Register::ctrl, ctrl_bits::enable | ctrl_bits::force_band | ctrl_bits::force_code);
    loop.seed_close(10e-9, offset);
    EXPECT_TRUE(loop.run_until([](const Loop& l) { return l.outputs().pfd_en; }, 5e-6));
}

StepRun event_step(const LoopParameters& p, double offset, int edges)
{
    Loop loop(p, 1);
    close_forced(loop, offset);
    StepRun run;
    run.close = loop.time();
    loop.clear_logs();
    loop.run_until([&](const Loop& l) { return l.phase_errors().size() >= size_t(edges); }, 2e-6);
    run.errors = loop.phase_errors();
    return run;
}

// The same loop as the classic impulse model: at each reference edge the pump's charge Icp e lands
// on C2, and between edges the filter, the ring's lag and fb's lateness e follow their equations.
std::vector<double> linear_step(const LoopParameters& p, double offset, int edges)
{
    double vmid = p.preset_mid;
    double scale = 1e9 / p.ring_frequency(7, vmid);
    double kvco = p.ring_gain(7, vmid) * scale;
    double icp = (p.pump_up(5, vmid) + p.pump_dn(5, vmid)) / 2;
    double fref = p.reference_frequency;
    const int steps = 1000;
    double h = 1 / fref / steps;

    double e = offset, v = 0, vz = 0, control = 0;
    std::vector<double> samples;
    while (int(samples.size()) < edges) {
        samples.push_back(e);
        v += icp * e / p.c2;
        for (int i = 0; i < steps; ++i) {
            double branch = (v - vz) / p.resistance;
            v -= h * branch / p.c2;
            vz += h * branch / p.c1;
            control += h * (v - control) / p.ring_lag;
            e -= h * kvco * control / (10 * fref);
        }
    }
    return samples;
}

}  // namespace

// The seed alone, without the release step and the trim acting before the first fb edge
TEST(EventModel, FirstErrorIsTheSeededOffset)
{
    LoopParameters p = typical();
    p.has_close_dynamics = false;
    StepRun run = event_step(p, 300e-12, 3);
    ASSERT_GE(run.errors.size(), 3u);
    EXPECT_NEAR(run.errors[0].error, 300e-12, 5e-12);
    EXPECT_NEAR(run.errors[0].time - run.close, 10e-9, 1e-12);
}

TEST(EventModel, StepFollowsLinearLoop)
{
    // 200 ps keeps the pulses short against the period, where the impulse model holds (0.5% apart
    // at typical).
    const int edges = 80;
    LoopParameters p = typical();
    p.has_close_dynamics = false;
    StepRun run = event_step(p, 200e-12, edges);
    std::vector<double> linear = linear_step(p, 200e-12, edges);
    ASSERT_EQ(run.errors.size(), size_t(edges));

    double difference = 0, reference = 0;
    for (int i = 0; i < edges; ++i) {
        difference += std::pow(run.errors[size_t(i)].error - linear[size_t(i)], 2);
        reference += linear[size_t(i)] * linear[size_t(i)];
    }
    EXPECT_LT(std::sqrt(difference / reference), 0.02);

    // and it undershoots, as a loop of about 60 degrees does
    double least = 0;
    for (const auto& sample : run.errors)
        least = std::min(least, sample.error);
    EXPECT_LT(least, -1e-12);
}

namespace {

// PFD widths with no stretch: both outputs clear one reset width after the later edge
void plain_widths(LoopParameters& p)
{
    for (size_t i = 0; i < p.pfd_skew.size(); ++i) {
        p.pfd_up_width[i] = p.reset_width + std::max(p.pfd_skew[i], 0.0);
        p.pfd_dn_width[i] = p.reset_width + std::max(-p.pfd_skew[i], 0.0);
    }
}

double filter_charge(const LoopParameters& p, const Loop& loop) { return p.c1 * loop.vz() + p.c2 * loop.vctrl(); }

double charge_after_first_cycle(const LoopParameters& p, double offset)
{
    Loop loop(p, 1);
    close_forced(loop, offset);
    double before = filter_charge(p, loop);
    EXPECT_TRUE(loop.run_until([](const Loop& l) { return !l.phase_errors().empty(); }, 20e-9));
    return filter_charge(p, loop) - before;
}

}  // namespace

TEST(EventModel, PlainPfdWidthsMatchTheResetWidth)
{
    LoopParameters table = typical();
    plain_widths(table);
    LoopParameters plain = table;
    plain.pfd_skew.clear();
    StepRun a = event_step(table, 300e-12, 20);
    StepRun b = event_step(plain, 300e-12, 20);
    ASSERT_EQ(a.errors.size(), b.errors.size());
    for (size_t i = 0; i < a.errors.size(); ++i)
        EXPECT_NEAR(a.errors[i].error, b.errors[i].error, 1e-15) << i;
}

// A leading output stretched by 40 ps carries the leading pump's current for 40 ps longer, up when
// fb is late and dn when it is early. Without the release step the trim starts at rest, so it adds
// nothing to the up current of the first pulse.
TEST(EventModel, PfdStretchAddsLeadingCharge)
{
    const double stretch = 40e-12;
    for (double offset : {300e-12, -300e-12}) {
        LoopParameters p = typical();
        p.preset_release_step = 0;
        plain_widths(p);
        double plain = charge_after_first_cycle(p, offset);
        for (size_t i = 0; i < p.pfd_skew.size(); ++i) {
            if (p.pfd_skew[i] > 0)
                p.pfd_up_width[i] += stretch;
            if (p.pfd_skew[i] < 0)
                p.pfd_dn_width[i] += stretch;
        }
        double stretched = charge_after_first_cycle(p, offset);
        double expected = offset > 0 ? p.pump_up(5, p.preset_mid) * stretch : -p.pump_dn(5, p.preset_mid) * stretch;
        EXPECT_NEAR(stretched - plain, expected, 0.01 * std::abs(expected)) << offset;
    }
}

namespace {

FilterState at_close(const LoopParameters& p)
{
    Loop loop(p, 1);
    loop.set_reset(true);
    loop.run_for(2e-9);
    loop.set_reset(false);
    loop.run_for(30e-9);
    loop.write(Register::band, 7);
    loop.write(Register::code, 5);
    loop.write(Register::ctrl, ctrl_bits::enable | ctrl_bits::force_band | ctrl_bits::force_code);
    EXPECT_TRUE(loop.run_until([](const Loop& l) { return l.outputs().pfd_en; }, 5e-6));
    return FilterState{loop.vctrl(), loop.vz()};
}

}  // namespace

TEST(EventModel, PresetReleaseStepsBothNodes)
{
    LoopParameters p = typical();
    FilterState down = at_close(p);
    EXPECT_NEAR(down.vctrl, p.preset_mid - 0.0111, 1e-9);
    EXPECT_NEAR(down.vz, p.preset_mid - 0.0111, 1e-9);
    p.preset_release_step = 0.0042;
    FilterState up = at_close(p);
    EXPECT_NEAR(up.vctrl, p.preset_mid + 0.0042, 1e-9);
    EXPECT_NEAR(up.vz, p.preset_mid + 0.0042, 1e-9);
}

TEST(EventModel, LocksAtTypicalAndCountsTenCycles)
{
    LoopParameters p = typical();
    Loop loop(p, 7);
    loop.set_reset(true);
    loop.run_for(2e-9);
    loop.set_reset(false);
    ASSERT_TRUE(loop.run_until([](const Loop& l) { return l.lock(); }, 6e-6));
    EXPECT_EQ(loop.code(), 5u);
    double now = loop.time();
    EXPECT_EQ(loop.status() & (status_bits::lock | status_bits::cal_fail), status_bits::lock);
    EXPECT_EQ(loop.time(), now);
    loop.clear_logs();
    loop.run_for(1e-6);
    EXPECT_TRUE(loop.lock());
    ASSERT_FALSE(loop.fb_periods().empty());
    for (double period : loop.fb_periods())
        EXPECT_DOUBLE_EQ(period, 10.0);
    EXPECT_NEAR(loop.ring_frequency(), 1e9, 1e5);
    EXPECT_LT(std::abs(loop.phase_errors().back().error), 5e-12);
}

TEST(EventModel, ForcedOffsetMovesFbAgainstRef)
{
    // The loop nulls the error it sees, so the PFD's error returns to zero with an offset added.
    LoopParameters p = typical();
    Loop loop(p, 7);
    loop.set_reset(true);
    loop.run_for(2e-9);
    loop.set_reset(false);
    ASSERT_TRUE(loop.run_until([](const Loop& l) { return l.lock(); }, 6e-6));
    loop.set_phase_offset(20e-12);
    loop.run_for(2e-6);
    EXPECT_TRUE(loop.lock());
    EXPECT_LT(std::abs(loop.phase_errors().back().error), 2e-12);
}

namespace {

bool lock_after_pulses(int count)
{
    LoopParameters p = typical();
    Loop loop(p, 7);
    loop.set_reset(true);
    loop.run_for(2e-9);
    loop.set_reset(false);
    EXPECT_TRUE(loop.run_until([](const Loop& l) { return l.lock(); }, 6e-6));
    loop.run_for(500e-9);
    loop.clear_logs();
    loop.add_controller_fb_pulses(count);
    loop.run_for(1e-6);

    // the plant never sees them
    for (const auto& sample : loop.phase_errors())
        EXPECT_LT(std::abs(sample.error), 2e-12);
    for (double period : loop.fb_periods())
        EXPECT_DOUBLE_EQ(period, 10.0);
    return loop.lock() && loop.lock_rise_times().empty();
}

}  // namespace

TEST(EventModel, ControllerFbPulsesReachOnlyTheController)
{
    // The lock detector allows a window count one off 32, not two.
    EXPECT_TRUE(lock_after_pulses(1));
    EXPECT_TRUE(lock_after_pulses(-1));
    EXPECT_FALSE(lock_after_pulses(2));
    EXPECT_FALSE(lock_after_pulses(-2));
}

// In band the loop passes the reference's floor up by N, so the reference's phase noise at the
// ring sits at -140 dBc/Hz + 20 log10(10) = -120 dBc/Hz at 10 kHz; far out the loop rejects it.
TEST(Jitter, ReferenceSourceInBandAndOut)
{
    LoopParameters p = typical();
    LinearLoop loop = linear_loop(p, 6, 3, lock_vctrl(p, 6, 1e9), 10);
    NoiseSources sources = noise_sources(loop, p, 1e9);
    double in_band = 10 * std::log10(sources.reference(1e4) / 2);
    EXPECT_NEAR(in_band, -120.0, 0.05);
    EXPECT_LT(10 * std::log10(sources.reference(50e6) / 2), -135.0);

    JitterEstimate estimate = estimate_jitter(loop, p, 1e9);
    EXPECT_NEAR(integrated_jitter(sources.ring, 1e9, offset_low, offset_high), estimate.ring, 1e-18);
}
