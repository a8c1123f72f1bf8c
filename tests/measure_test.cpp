#include <algorithm>
#include <cmath>
#include <functional>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "measure.h"

using namespace bowra;

namespace {

const double pi = 3.14159265358979323846;
const double high_level = 1.2;
const double threshold = 0.6;

// Piecewise-linear square wave whose threshold crossings fall exactly on the given times.
Signal square_wave(const std::vector<double>& rises, const std::vector<double>& falls, double edge = 50e-12)
{
    Signal signal;
    auto add = [&](double time, double value) {
        signal.time.push_back(time);
        signal.value.push_back(value);
    };

    add(rises.front() - 1e-9, 0);
    for (size_t i = 0; i < rises.size(); ++i) {
        add(rises[i] - edge / 2, 0);
        add(rises[i] + edge / 2, high_level);
        if (i < falls.size()) {
            add(falls[i] - edge / 2, high_level);
            add(falls[i] + edge / 2, 0);
        }
    }
    add(signal.time.back() + 1e-9, signal.value.back());
    return signal;
}

Signal clock(double period, double duty, size_t cycles, double start = 1e-9)
{
    std::vector<double> rises;
    std::vector<double> falls;
    for (size_t k = 0; k < cycles; ++k) {
        rises.push_back(start + k * period);
        falls.push_back(start + (k + duty) * period);
    }
    return square_wave(rises, falls);
}

// Clock whose rising edges are periods apart, each high for the given fraction.
Signal clock_from_periods(const std::vector<double>& periods, const std::vector<double>& duties)
{
    std::vector<double> rises = {1e-9};
    std::vector<double> falls;
    for (size_t i = 0; i < periods.size(); ++i) {
        falls.push_back(rises.back() + duties[i] * periods[i]);
        rises.push_back(rises.back() + periods[i]);
    }
    falls.push_back(rises.back() + 0.5 * periods.back());
    return square_wave(rises, falls);
}

// Rising edges of a clock at clock_hz phase modulated by beta sin(2 pi offset_hz t + theta).
std::vector<double> modulated_edges(double clock_hz, double offset_hz, double beta, size_t count)
{
    const double theta = 0.3;
    std::vector<double> edges;
    for (size_t k = 0; k < count; ++k) {
        double time = k / clock_hz;
        for (int i = 0; i < 10; ++i)
            time = (k - beta / (2 * pi) * std::sin(2 * pi * offset_hz * time + theta)) / clock_hz;
        edges.push_back(1e-9 + time);
    }
    return edges;
}

std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const MeasureError& error) {
        return error.what();
    }
    return "no error";
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

}  // namespace

// crossings

TEST(Crossings, RisingAndFallingOnATriangle)
{
    Signal triangle{{0, 1e-9, 2e-9}, {0, 1.2, 0}};
    std::vector<double> rising = crossings(triangle, 0.3, Edge::rising);
    std::vector<double> falling = crossings(triangle, 0.3, Edge::falling);
    ASSERT_EQ(rising.size(), 1u);
    ASSERT_EQ(falling.size(), 1u);
    EXPECT_NEAR(rising[0], 0.25e-9, 1e-18);
    EXPECT_NEAR(falling[0], 1.75e-9, 1e-18);
}

TEST(Crossings, SampleOnThresholdCountsAsHigh)
{
    Signal pulse{{0, 1, 2, 3, 4}, {0, 0.6, 1.2, 0.6, 0}};
    EXPECT_EQ(crossings(pulse, 0.6, Edge::rising), std::vector<double>{1});
    EXPECT_EQ(crossings(pulse, 0.6, Edge::falling), std::vector<double>{3});

    Signal touch{{0, 1, 2}, {1.2, 0.6, 1.2}};
    EXPECT_TRUE(crossings(touch, 0.6, Edge::rising).empty());
    EXPECT_TRUE(crossings(touch, 0.6, Edge::falling).empty());
}

TEST(Crossings, UnequalLengthsFail)
{
    Signal broken{{0, 1, 2}, {0, 1}};
    EXPECT_TRUE(contains(error_of([&] { crossings(broken, 0.5, Edge::rising); }), "3 times and 2 values"));
}

// period

TEST(Period, OneGigahertz)
{
    Stats period = period_stats(clock(1e-9, 0.45, 20), threshold, Window{});
    EXPECT_EQ(period.count, 19u);
    EXPECT_NEAR(period.mean, 1e-9, 1e-18);
    EXPECT_NEAR(period.min, 1e-9, 1e-18);
    EXPECT_NEAR(period.max, 1e-9, 1e-18);
}

TEST(Period, WorstInBothOrders)
{
    std::vector<double> half(6, 0.5);
    for (std::vector<double> periods : {std::vector<double>{0.9e-9, 1e-9, 1e-9, 1e-9, 1e-9, 1.1e-9},
                                        std::vector<double>{1.1e-9, 1e-9, 1e-9, 1e-9, 1e-9, 0.9e-9},
                                        std::vector<double>{1e-9, 0.9e-9, 1e-9, 1e-9, 1.1e-9, 1e-9},
                                        std::vector<double>{1e-9, 1.1e-9, 1e-9, 1e-9, 0.9e-9, 1e-9}}) {
        Stats period = period_stats(clock_from_periods(periods, half), threshold, Window{});
        EXPECT_NEAR(period.min, 0.9e-9, 1e-18);
        EXPECT_NEAR(period.max, 1.1e-9, 1e-18);
        EXPECT_NEAR(period.mean, 1e-9, 1e-18);
    }
}

TEST(Period, WindowKeepsOnlyItsEdges)
{
    // rising edges at 1, 2, 3, 4.5 and 5.5 ns
    Signal signal = clock_from_periods({1e-9, 1e-9, 1.5e-9, 1e-9}, {0.5, 0.5, 0.5, 0.5});
    Stats period = period_stats(signal, threshold, Window{0.5e-9, 3.5e-9});
    EXPECT_EQ(period.count, 2u);
    EXPECT_NEAR(period.max, 1e-9, 1e-18);
}

TEST(Period, TooFewEdgesFails)
{
    Signal signal = clock(1e-9, 0.5, 5);
    std::string error = error_of([&] { period_stats(signal, threshold, Window{0, 1.5e-9}); });
    EXPECT_TRUE(contains(error, "too few rising edges in the window (1 found, 2 needed)")) << error;
}

TEST(Period, EmptyWindowFails)
{
    Signal signal = clock(1e-9, 0.5, 5);
    EXPECT_TRUE(contains(error_of([&] { period_stats(signal, threshold, Window{1e-6, 2e-6}); }), "empty window"));
    EXPECT_TRUE(contains(error_of([&] { period_stats(signal, threshold, Window{3e-9, 2e-9}); }), "empty window"));
}

// duty cycle

TEST(Duty, FortyFivePercentAtOneGigahertz)
{
    Stats duty = duty_cycle(clock(1e-9, 0.45, 20), threshold, Window{});
    EXPECT_EQ(duty.count, 19u);
    EXPECT_NEAR(duty.min, 45, 1e-6);
    EXPECT_NEAR(duty.max, 45, 1e-6);
    EXPECT_NEAR(duty.mean, 45, 1e-6);
}

TEST(Duty, ThresholdMovesTheCrossings)
{
    // With 100 ps edges the high time at 0.9 V is 50 ps shorter than at 0.6 V.
    std::vector<double> rises;
    std::vector<double> falls;
    for (size_t k = 0; k < 10; ++k) {
        rises.push_back(1e-9 + k * 1e-9);
        falls.push_back(1.5e-9 + k * 1e-9);
    }
    Stats duty = duty_cycle(square_wave(rises, falls, 100e-12), 0.9, Window{});
    EXPECT_NEAR(duty.min, 45, 1e-6);
    EXPECT_NEAR(duty.max, 45, 1e-6);
}

TEST(Duty, WorstInBothOrders)
{
    std::vector<double> periods(5, 2e-9);
    for (std::vector<double> duties : {std::vector<double>{0.45, 0.5, 0.5, 0.55, 0.5},
                                       std::vector<double>{0.55, 0.5, 0.5, 0.45, 0.5},
                                       std::vector<double>{0.5, 0.5, 0.5, 0.5, 0.45}}) {
        Stats duty = duty_cycle(clock_from_periods(periods, duties), threshold, Window{});
        double expected_max = *std::max_element(duties.begin(), duties.end()) * 100;
        EXPECT_NEAR(duty.min, 45, 1e-6);
        EXPECT_NEAR(duty.max, expected_max, 1e-6);
    }
}

// phase error

TEST(Phase, FeedbackLateIsPositive)
{
    std::vector<double> ref;
    std::vector<double> fb;
    for (int k = 0; k < 10; ++k) {
        ref.push_back(5e-9 + k * 10e-9);
        fb.push_back(ref.back() + 100e-12);
    }
    std::vector<Sample> errors = phase_error(ref, fb);
    ASSERT_EQ(errors.size(), 10u);
    for (size_t k = 0; k < errors.size(); ++k) {
        EXPECT_DOUBLE_EQ(errors[k].time, ref[k]);
        EXPECT_NEAR(errors[k].value, 100e-12, 1e-18);
    }
}

TEST(Phase, FeedbackEarlyIsNegative)
{
    std::vector<double> ref;
    std::vector<double> fb;
    for (int k = 0; k < 10; ++k) {
        ref.push_back(5e-9 + k * 10e-9);
        fb.push_back(ref.back() - 250e-12);
    }
    for (const Sample& error : phase_error(ref, fb))
        EXPECT_NEAR(error.value, -250e-12, 1e-18);
}

TEST(Phase, NearestFeedbackEdgeIsTaken)
{
    std::vector<double> ref = {10e-9, 20e-9, 30e-9};
    std::vector<double> fb = {6e-9, 16e-9, 26e-9, 36e-9};
    for (const Sample& error : phase_error(ref, fb))
        EXPECT_NEAR(error.value, -4e-9, 1e-18);
}

TEST(Phase, EdgeWhosePartnerIsOutsideTheRecordIsDropped)
{
    // the feedback edge after the last reference edge falls beyond the end of the run
    std::vector<double> ref = {10e-9, 20e-9, 30e-9, 40e-9};
    std::vector<double> fb = {11e-9, 21e-9, 31e-9};
    std::vector<Sample> errors = phase_error(ref, fb);
    ASSERT_EQ(errors.size(), 3u);
    EXPECT_DOUBLE_EQ(errors.back().time, 30e-9);
    EXPECT_NEAR(errors.back().value, 1e-9, 1e-18);
}

TEST(Phase, MissingEdgesFail)
{
    EXPECT_TRUE(contains(error_of([] { phase_error({10e-9, 20e-9}, {}); }), "no feedback edges"));
    EXPECT_TRUE(contains(error_of([] { phase_error({10e-9}, {10e-9}); }), "too few reference edges"));
}

TEST(Phase, FromWaveforms)
{
    Signal ref = clock(10e-9, 0.5, 8);
    Signal fb = clock(10e-9, 0.5, 8, 1e-9 + 100e-12);
    std::vector<Sample> errors =
        phase_error(crossings(ref, threshold, Edge::rising), crossings(fb, threshold, Edge::rising));
    ASSERT_EQ(errors.size(), 8u);
    for (const Sample& error : errors)
        EXPECT_NEAR(error.value, 100e-12, 1e-18);
}

// settling

TEST(Settling, ExponentialWithinOneSample)
{
    const double step = 10e-9;
    const double tau = 200e-9;
    const double initial = 1e-9;
    const double offset = 30e-12;
    const double tolerance = 5e-12;
    const double expected = tau * std::log(initial / tolerance);

    for (double sign : {1.0, -1.0}) {
        std::vector<Sample> sequence;
        for (int k = 0; k <= 400; ++k)
            sequence.push_back({k * step, offset + sign * initial * std::exp(-k * step / tau)});

        Settling result = settling(sequence, tolerance, 500e-9);
        ASSERT_TRUE(result.settled);
        EXPECT_NEAR(result.settle_time, expected, step);
        EXPECT_GE(result.settle_time, expected);
        EXPECT_NEAR(result.final_value, offset, 1e-15);
        EXPECT_LT(result.hold_pp, 1e-15);
    }
}

TEST(Settling, HoldRippleAndFinalValue)
{
    // ripple of +-2 ps around -20 ps after a 100 ps start
    std::vector<Sample> sequence = {{0, 100e-12}, {10e-9, 40e-12}};
    for (int k = 2; k < 50; ++k)
        sequence.push_back({k * 10e-9, -20e-12 + (k % 2 ? 2e-12 : -2e-12)});

    Settling result = settling(sequence, 5e-12, 200e-9);
    ASSERT_TRUE(result.settled);
    EXPECT_DOUBLE_EQ(result.settle_time, 20e-9);
    EXPECT_NEAR(result.final_value, -20e-12, 0.5e-12);
    EXPECT_NEAR(result.hold_pp, 4e-12, 1e-18);
}

TEST(Settling, LateExcursionResetsTheTime)
{
    std::vector<Sample> sequence;
    for (int k = 0; k < 60; ++k)
        sequence.push_back({k * 10e-9, k == 30 ? 50e-12 : 0.0});
    Settling result = settling(sequence, 10e-12, 100e-9);
    EXPECT_DOUBLE_EQ(result.settle_time, 310e-9);
}

TEST(Settling, NotSettledAtTheEnd)
{
    std::vector<Sample> sequence;
    for (int k = 0; k < 40; ++k)
        sequence.push_back({k * 10e-9, (k % 2 ? 10e-12 : -10e-12)});
    EXPECT_FALSE(settling(sequence, 5e-12, 100e-9).settled);
}

TEST(Settling, EnteringTheBandInsideTheHoldSpanIsNotSettled)
{
    std::vector<Sample> sequence;
    for (int k = 0; k < 40; ++k)
        sequence.push_back({k * 10e-9, k < 38 ? 50e-12 : 0.0});
    EXPECT_FALSE(settling(sequence, 5e-12, 100e-9).settled);
}

TEST(Settling, HoldLongerThanTheSequenceFails)
{
    std::vector<Sample> sequence = {{0, 0}, {10e-9, 0}, {20e-9, 0}};
    EXPECT_TRUE(contains(error_of([&] { settling(sequence, 5e-12, 20e-9); }), "covers the whole sequence"));
}

// spur and period jitter

TEST(Spur, KnownModulationAtTheOffset)
{
    // 500 MHz and 450 MHz clocks (N = 10 and 9) with 0.02 and 0.05 rad at 100 MHz
    for (double clock_hz : {500e6, 450e6}) {
        for (double beta : {0.02, 0.05}) {
            Spur spur = reference_spur(modulated_edges(clock_hz, 100e6, beta, 2000), 100e6);
            EXPECT_NEAR(spur.dbc, 20 * std::log10(beta / 2), 0.1) << clock_hz << " Hz, beta " << beta;
            EXPECT_NEAR(spur.clock_hz, clock_hz, 1e-6 * clock_hz);
        }
    }
}

TEST(Spur, ShortRecordUsesWholeOffsetPeriods)
{
    // 500 MHz has 5 edges in an offset period and 450 MHz has 4.5, where only an even
    // number of periods fits.
    struct Case {
        double clock_hz;
        size_t available;
        size_t used;
    };
    for (Case test : {Case{500e6, 23, 20}, Case{500e6, 27, 25}, Case{450e6, 23, 18}, Case{450e6, 26, 18}}) {
        Spur spur = reference_spur(modulated_edges(test.clock_hz, 100e6, 0.02, test.available), 100e6);
        EXPECT_EQ(spur.edges, test.used) << test.clock_hz << " Hz, " << test.available << " edges";
        EXPECT_NEAR(spur.dbc, -40, 0.1) << test.clock_hz << " Hz, " << test.available << " edges";
    }
}

TEST(Spur, WrongOffsetIsFarLower)
{
    std::vector<double> edges = modulated_edges(500e6, 100e6, 0.02, 2000);
    for (double offset : {70e6, 150e6})
        EXPECT_LT(reference_spur(edges, offset).dbc, -40 - 40) << offset;
}

TEST(Spur, FromAWaveform)
{
    std::vector<double> rises = modulated_edges(500e6, 100e6, 0.02, 1000);
    std::vector<double> falls;
    for (double rise : rises)
        falls.push_back(rise + 1e-9);
    std::vector<double> edges = crossings(square_wave(rises, falls), threshold, Edge::rising);
    EXPECT_NEAR(reference_spur(edges, 100e6).dbc, -40, 0.1);
}

TEST(Spur, BadRequestsFail)
{
    std::vector<double> edges = modulated_edges(500e6, 100e6, 0.02, 4);
    EXPECT_TRUE(
        contains(error_of([&] { reference_spur(edges, 100e6); }), "too few clock edges for one offset period"));
    EXPECT_TRUE(contains(error_of([&] { reference_spur(edges, 300e6); }), "below half the clock frequency"));
    EXPECT_TRUE(contains(error_of([] { reference_spur({1e-9, 3e-9}, 100e6); }), "too few clock edges"));
}

TEST(Jitter, AlternatingPeriods)
{
    std::vector<double> edges = {0};
    for (int k = 0; k < 20; ++k)
        edges.push_back(edges.back() + (k % 2 ? 2.1e-9 : 1.9e-9));
    Jitter jitter = period_jitter(edges);
    EXPECT_NEAR(jitter.rms, 0.1e-9, 1e-18);
    EXPECT_NEAR(jitter.pp, 0.2e-9, 1e-18);
}

TEST(Jitter, CleanClockHasNone)
{
    std::vector<double> edges = modulated_edges(500e6, 100e6, 0, 100);
    EXPECT_LT(period_jitter(edges).rms, 1e-18);
}

// average

TEST(Average, RampAndCutWindow)
{
    Signal ramp{{0, 1e-9}, {0, 1}};
    EXPECT_NEAR(average(ramp, Window{}), 0.5, 1e-12);
    EXPECT_NEAR(average(ramp, Window{0.5e-9, 1e-9}), 0.75, 1e-12);
    EXPECT_NEAR(average(ramp, Window{0.2e-9, 0.4e-9}), 0.3, 1e-12);
}

TEST(Average, ClockAndSupplyCurrent)
{
    // whole periods of a 45% clock at 1.2 V
    Signal signal = clock(1e-9, 0.45, 12);
    EXPECT_NEAR(average(signal, Window{1e-9, 11e-9}), 0.54, 1e-9);

    Signal current{{0, 1e-9, 2e-9}, {-2e-3, -2e-3, -2e-3}};
    EXPECT_NEAR(average(current, Window{}), -2e-3, 1e-15);
}

TEST(Average, EmptyWindowFails)
{
    Signal ramp{{0, 1e-9}, {0, 1}};
    EXPECT_TRUE(contains(error_of([&] { average(ramp, Window{2e-9, 3e-9}); }), "empty window"));
    EXPECT_TRUE(contains(error_of([&] { average(ramp, Window{1e-9, 2e-9}); }), "empty window"));
}

// last pulse before a clock stops

Signal stopping_clock(double last_width)
{
    std::vector<double> rises;
    std::vector<double> falls;
    for (int k = 0; k < 7; ++k) {
        rises.push_back(1e-9 + k * 1e-9);
        falls.push_back(rises.back() + (k == 6 ? last_width : 0.5e-9));
    }
    return square_wave(rises, falls);
}

TEST(LastPulse, WholePulse)
{
    EXPECT_NEAR(last_pulse_fraction(stopping_clock(0.5e-9), threshold, {}), 1.0, 1e-9);
}

TEST(LastPulse, ShortAndLongPulses)
{
    EXPECT_NEAR(last_pulse_fraction(stopping_clock(0.3e-9), threshold, {}), 0.6, 1e-9);
    EXPECT_NEAR(last_pulse_fraction(stopping_clock(0.7e-9), threshold, {}), 1.4, 1e-9);
}

TEST(LastPulse, ShortFirstPulseIsNotTheLast)
{
    std::vector<double> rises;
    std::vector<double> falls;
    for (int k = 0; k < 7; ++k) {
        rises.push_back(1e-9 + k * 1e-9);
        falls.push_back(rises.back() + (k == 0 ? 0.3e-9 : 0.5e-9));
    }
    Signal signal = square_wave(rises, falls);
    EXPECT_NEAR(last_pulse_fraction(signal, threshold, {}), 1.0, 1e-9);
    EXPECT_NEAR(first_pulse_fraction(signal, threshold, {}), 0.6, 1e-9);
}

TEST(LastPulse, PeriodFromTheCyclesBefore)
{
    // 1 ns periods, then one of 2 ns ending at the last rise, so the four periods before it average 1.25 ns
    std::vector<double> rises = {1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 8e-9};
    std::vector<double> falls;
    for (double rise : rises)
        falls.push_back(rise + 0.5e-9);
    EXPECT_NEAR(last_pulse_fraction(square_wave(rises, falls), threshold, {}), 0.8, 1e-9);
}

TEST(LastPulse, ClockStillRunningFails)
{
    Signal signal = stopping_clock(0.5e-9);
    EXPECT_TRUE(contains(error_of([&] { last_pulse_fraction(signal, threshold, {0, 7.2e-9}); }),
                         "no falling edge after the last rise"));
}

TEST(LastPulse, TooFewPulsesFails)
{
    Signal signal = stopping_clock(0.5e-9);
    EXPECT_TRUE(contains(error_of([&] { last_pulse_fraction(signal, threshold, {3.5e-9, 10e-9}); }),
                         "too few rising edges in the window (4 found, 5 needed)"));
}

TEST(LastPulse, FromAWaveformFile)
{
    Waveform wave = read_wrdata(std::string(CASES_DIR) + "/last_pulse_short.txt");
    EXPECT_NEAR(last_pulse_fraction(wave.signal("v(out_clk)"), threshold, {}), 0.6, 1e-9);
}

TEST(LastPulse, MissingOrGarbledFileFails)
{
    EXPECT_TRUE(contains(error_of([] { read_wrdata(std::string(CASES_DIR) + "/no_last_pulse_file.txt"); }),
                         "cannot open file"));
    EXPECT_TRUE(contains(error_of([] { read_wrdata(std::string(CASES_DIR) + "/last_pulse_garbled.txt"); }),
                         "garbled line"));
}
