#include "measure.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace bowra {

namespace {

const double pi = 3.14159265358979323846;

void check_signal(const Signal& signal)
{
    if (signal.time.size() != signal.value.size())
        throw MeasureError("signal has " + std::to_string(signal.time.size()) + " times and " +
                           std::to_string(signal.value.size()) + " values");
}

std::string seconds(double time)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g s", time);
    return text;
}

Stats make_stats(const std::vector<double>& values)
{
    Stats stats;
    stats.count = values.size();
    stats.min = *std::min_element(values.begin(), values.end());
    stats.max = *std::max_element(values.begin(), values.end());
    double sum = 0;
    for (double value : values)
        sum += value;
    stats.mean = sum / values.size();
    return stats;
}

std::vector<double> rising_in_window(const Signal& signal, double threshold, Window window, size_t needed)
{
    check_window(signal, window);
    std::vector<double> edges = in_window(crossings(signal, threshold, Edge::rising), window);
    if (edges.size() < needed)
        throw MeasureError("too few rising edges in the window (" + std::to_string(edges.size()) +
                           " found, " + std::to_string(needed) + " needed)");
    return edges;
}

// Gaussian elimination with partial pivoting on an augmented 4 x 5 matrix
std::vector<double> solve(double matrix[4][5])
{
    for (int pivot = 0; pivot < 4; ++pivot) {
        int best = pivot;
        for (int row = pivot + 1; row < 4; ++row) {
            if (std::fabs(matrix[row][pivot]) > std::fabs(matrix[best][pivot]))
                best = row;
        }
        std::swap(matrix[pivot], matrix[best]);
        for (int row = pivot + 1; row < 4; ++row) {
            double factor = matrix[row][pivot] / matrix[pivot][pivot];
            for (int column = pivot; column < 5; ++column)
                matrix[row][column] -= factor * matrix[pivot][column];
        }
    }

    std::vector<double> result(4);
    for (int row = 3; row >= 0; --row) {
        double sum = matrix[row][4];
        for (int column = row + 1; column < 4; ++column)
            sum -= matrix[row][column] * result[column];
        result[row] = sum / matrix[row][row];
    }
    return result;
}

}  // namespace

std::vector<double> crossings(const Signal& signal, double threshold, Edge edge)
{
    check_signal(signal);
    const std::vector<double>& t = signal.time;
    const std::vector<double>& v = signal.value;

    // A sample exactly at the threshold counts as high, so rising and falling edges alternate.
    std::vector<double> times;
    for (size_t i = 1; i < t.size(); ++i) {
        bool was_high = v[i - 1] >= threshold;
        bool is_high = v[i] >= threshold;
        if (was_high == is_high || is_high != (edge == Edge::rising))
            continue;
        times.push_back(t[i - 1] + (threshold - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]));
    }
    return times;
}

std::vector<double> in_window(const std::vector<double>& times, Window window)
{
    std::vector<double> inside;
    for (double time : times) {
        if (time >= window.from && time <= window.to)
            inside.push_back(time);
    }
    return inside;
}

void check_window(const Signal& signal, Window window)
{
    check_signal(signal);
    if (signal.time.empty())
        throw MeasureError("empty signal");
    if (!(window.from < window.to))
        throw MeasureError("empty window, from " + seconds(window.from) + " is not before to " +
                           seconds(window.to));
    if (window.to < signal.time.front() || window.from > signal.time.back())
        throw MeasureError("empty window, the record runs from " + seconds(signal.time.front()) + " to " +
                           seconds(signal.time.back()));
}

Stats period_stats(const Signal& signal, double threshold, Window window)
{
    std::vector<double> edges = rising_in_window(signal, threshold, window, 2);
    std::vector<double> periods;
    for (size_t i = 1; i < edges.size(); ++i)
        periods.push_back(edges[i] - edges[i - 1]);
    return make_stats(periods);
}

Stats duty_cycle(const Signal& signal, double threshold, Window window)
{
    std::vector<double> rising = rising_in_window(signal, threshold, window, 2);
    std::vector<double> falling = crossings(signal, threshold, Edge::falling);

    std::vector<double> duties;
    for (size_t i = 1; i < rising.size(); ++i) {
        auto fall = std::lower_bound(falling.begin(), falling.end(), rising[i - 1]);
        if (fall == falling.end() || *fall > rising[i])
            throw MeasureError("no falling edge between rising edges at " + seconds(rising[i - 1]));
        duties.push_back(100 * (*fall - rising[i - 1]) / (rising[i] - rising[i - 1]));
    }
    return make_stats(duties);
}

std::vector<Sample> phase_error(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges)
{
    if (ref_edges.size() < 2)
        throw MeasureError("too few reference edges (" + std::to_string(ref_edges.size()) + " found, 2 needed)");
    if (fb_edges.empty())
        throw MeasureError("no feedback edges");

    // Drop reference edges whose nearest feedback edge is over half a period away.
    // Only an edge whose partner lies outside the record does that.
    double ref_period = (ref_edges.back() - ref_edges.front()) / (ref_edges.size() - 1);
    std::vector<Sample> errors;
    for (double ref : ref_edges) {
        auto after = std::lower_bound(fb_edges.begin(), fb_edges.end(), ref);
        double error = std::numeric_limits<double>::infinity();
        if (after != fb_edges.end())
            error = *after - ref;
        if (after != fb_edges.begin() && ref - *(after - 1) < std::fabs(error))
            error = *(after - 1) - ref;
        if (std::fabs(error) <= ref_period / 2)
            errors.push_back({ref, error});
    }

    if (errors.empty())
        throw MeasureError("no reference edge has a feedback edge within half a period");
    return errors;
}

Settling settling(const std::vector<Sample>& sequence, double tolerance, double hold_span)
{
    if (sequence.size() < 2)
        throw MeasureError("too few samples to judge settling (" + std::to_string(sequence.size()) + ")");
    if (!(tolerance > 0) || !(hold_span > 0))
        throw MeasureError("tolerance and hold span must be positive");

    double hold_start = sequence.back().time - hold_span;
    if (sequence.front().time >= hold_start)
        throw MeasureError("the hold span covers the whole sequence");

    // final value and ripple over the hold span
    size_t hold_first = sequence.size() - 1;
    while (sequence[hold_first - 1].time >= hold_start)
        --hold_first;
    double sum = 0;
    double low = sequence.back().value;
    double high = low;
    for (size_t i = hold_first; i < sequence.size(); ++i) {
        sum += sequence[i].value;
        low = std::min(low, sequence[i].value);
        high = std::max(high, sequence[i].value);
    }

    Settling result;
    result.final_value = sum / (sequence.size() - hold_first);
    result.hold_pp = high - low;

    // A sequence that enters the band only inside the hold span does not count as settled.
    size_t first_inside = 0;
    for (size_t i = 0; i < sequence.size(); ++i) {
        if (std::fabs(sequence[i].value - result.final_value) > tolerance)
            first_inside = i + 1;
    }
    result.settled = first_inside <= hold_first;
    if (result.settled)
        result.settle_time = sequence[first_inside].time;
    return result;
}

Spur reference_spur(const std::vector<double>& edges, double offset_hz)
{
    if (edges.size() < 3)
        throw MeasureError("too few clock edges for a spur (" + std::to_string(edges.size()) + " found)");
    if (!(offset_hz > 0))
        throw MeasureError("offset frequency must be positive");

    double rough_period = (edges.back() - edges.front()) / (edges.size() - 1);
    double edges_per_offset = 1 / (offset_hz * rough_period);
    if (edges_per_offset <= 2)
        throw MeasureError("offset frequency must be below half the clock frequency");
    size_t most_periods = static_cast<size_t>(edges.size() / edges_per_offset);
    if (most_periods < 1)
        throw MeasureError("too few clock edges for one offset period (" + std::to_string(edges.size()) +
                           " found)");

    // Take the last edges that span a whole number of offset periods. At N = 9 there are
    // 4.5 edges in a reference period, so only an even number of periods fits.
    size_t count = static_cast<size_t>(std::lround(most_periods * edges_per_offset));
    for (size_t periods = most_periods; periods >= 1; --periods) {
        double span = periods * edges_per_offset;
        if (std::fabs(span - std::round(span)) < 0.01) {
            count = static_cast<size_t>(std::lround(span));
            break;
        }
    }
    if (count < 4)
        throw MeasureError("too few clock edges to fit (" + std::to_string(count) +
                           " in whole offset periods, 4 needed)");
    std::vector<double> used(edges.end() - count, edges.end());

    // Fit the ideal clock together with a tone at the offset. A plain line fit lends part of
    // the tone to the period and reads 0.3 dB low over four offset periods.
    double omega = 2 * pi * offset_hz * rough_period;
    double index_mean = (count - 1) / 2.0;
    double time_mean = 0;
    for (double time : used)
        time_mean += time;
    time_mean /= count;

    double normal[4][5] = {};
    for (size_t k = 0; k < count; ++k) {
        double basis[4] = {1, k - index_mean, std::cos(omega * k), std::sin(omega * k)};
        for (int row = 0; row < 4; ++row) {
            for (int column = 0; column < 4; ++column)
                normal[row][column] += basis[row] * basis[column];
            normal[row][4] += basis[row] * (used[k] - time_mean);
        }
    }
    std::vector<double> fit = solve(normal);
    double offset = fit[0];
    double period = fit[1];

    // single-bin DFT of the deviation from the ideal clock
    double real = 0;
    double imaginary = 0;
    for (size_t k = 0; k < count; ++k) {
        double deviation = used[k] - time_mean - offset - (k - index_mean) * period;
        real += deviation * std::cos(omega * k);
        imaginary -= deviation * std::sin(omega * k);
    }

    // A deviation of amplitude dt is a phase modulation of peak 2 pi f_clk dt radians, and for
    // small phase each sideband sits at 20 log10(phi_peak / 2) dBc.
    Spur spur;
    spur.edges = count;
    spur.clock_hz = 1 / period;
    spur.deviation_s = 2 * std::hypot(real, imaginary) / count;
    double phi_peak = 2 * pi * spur.clock_hz * spur.deviation_s;
    spur.dbc = 20 * std::log10(phi_peak / 2);
    return spur;
}

Jitter period_jitter(const std::vector<double>& edges)
{
    if (edges.size() < 3)
        throw MeasureError("too few clock edges for period jitter (" + std::to_string(edges.size()) +
                           " found, 3 needed)");

    std::vector<double> periods;
    for (size_t i = 1; i < edges.size(); ++i)
        periods.push_back(edges[i] - edges[i - 1]);
    Stats stats = make_stats(periods);

    double sum = 0;
    for (double period : periods)
        sum += (period - stats.mean) * (period - stats.mean);
    return Jitter{std::sqrt(sum / periods.size()), stats.max - stats.min};
}

double average(const Signal& signal, Window window)
{
    check_window(signal, window);
    const std::vector<double>& t = signal.time;
    const std::vector<double>& v = signal.value;

    double low = std::max(window.from, t.front());
    double high = std::min(window.to, t.back());
    if (!(low < high))
        throw MeasureError("empty window, it meets the record at " + seconds(low) + " only");

    // trapezoids, cut at the window ends
    double integral = 0;
    for (size_t i = 1; i < t.size(); ++i) {
        double a = std::max(t[i - 1], low);
        double b = std::min(t[i], high);
        if (a >= b)
            continue;
        double slope = (v[i] - v[i - 1]) / (t[i] - t[i - 1]);
        double value_a = v[i - 1] + slope * (a - t[i - 1]);
        double value_b = v[i - 1] + slope * (b - t[i - 1]);
        integral += (value_a + value_b) / 2 * (b - a);
    }
    return integral / (high - low);
}

double first_pulse_fraction(const Signal& signal, double threshold, Window window)
{
    const size_t periods = 4;
    std::vector<double> rises = rising_in_window(signal, threshold, window, periods + 2);
    std::vector<double> falls = in_window(crossings(signal, threshold, Edge::falling), window);

    auto fall_after = [&](double time) {
        auto found = std::upper_bound(falls.begin(), falls.end(), time);
        if (found == falls.end())
            throw MeasureError("no falling edge after the rise at " + seconds(time));
        return *found;
    };

    double width = fall_after(rises[0]) - rises[0];
    double half_period = (rises[periods + 1] - rises[1]) / periods / 2;
    return width / half_period;
}

double last_pulse_fraction(const Signal& signal, double threshold, Window window)
{
    const size_t periods = 4;
    std::vector<double> rises = rising_in_window(signal, threshold, window, periods + 1);
    std::vector<double> falls = in_window(crossings(signal, threshold, Edge::falling), window);

    // A clock still running at the end of the window has no whole last pulse.
    double last = rises.back();
    auto fall = std::upper_bound(falls.begin(), falls.end(), last);
    if (fall == falls.end())
        throw MeasureError("no falling edge after the last rise at " + seconds(last) + " in the window");

    size_t end = rises.size() - 1;
    double half_period = (rises[end] - rises[end - periods]) / periods / 2;
    return (*fall - last) / half_period;
}

double step_error(const std::vector<Sample>& measured, const std::vector<Sample>& model, double until)
{
    double difference = 0;
    double reference = 0;
    size_t count = 0;
    for (size_t index = 0; index < measured.size() && measured[index].time <= until; ++index) {
        if (index >= model.size())
            throw MeasureError("the model sequence ends at edge " + std::to_string(index) + ", before " + seconds(until));
        double error = model[index].value - measured[index].value;
        difference += error * error;
        reference += measured[index].value * measured[index].value;
        ++count;
    }
    if (count < 2)
        throw MeasureError("fewer than two measured edges up to " + seconds(until));
    if (reference == 0)
        throw MeasureError("the measured phase error is zero throughout");
    return std::sqrt(difference / reference);
}

}  // namespace bowra
