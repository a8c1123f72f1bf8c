// bowra-model: loop figures from the model at one corner's parameters
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "analysis.h"
#include "linear.h"
#include "loop.h"
#include "parameters.h"

namespace {

using namespace bowra;

const char* usage_text = R"(usage: bowra-model COMMAND PARAMS [options]

PARAMS is the loop model parameter file that the model bench writes at a corner.
Jitter figures are estimates from device noise, never measurements.

  analyse    calibrates and locks at every N from 6 to 10 and every fb start phase,
             then prints bandwidth_min_mhz, bandwidth_max_mhz, phase_margin_min_deg,
             lock_time_us, jitter_ps and its sources, divider_headroom and the ring
             noise figures; --phases K (16) sets the start phases a ratio
  calibrate  --n N: band, code, gain, cal_fail and trim_sat chosen by the controller
  step       --n N --band B --code C --fb-period T --offset X --edges K: the phase
             error at K reference edges from the close, one 'edge = index time_s error_s'
             line each, with the ring seeded to fb period T and the seed's offset searched
             until the first edge carries X; --trace FILE writes vctrl, vz, the ring
             frequency and the pump current from the close every --trace-step (0.1 ns)
  jitter     --force-code C [--n N] [--spectrum FILE]: jitter by source with the code
             forced, and with --spectrum each source's phase noise at the ring
)";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Command {
    std::string name;
    std::string parameters;
    std::map<std::string, std::string> options;

    bool has(const std::string& option) const { return options.count(option) != 0; }

    double number(const std::string& option) const
    {
        auto found = options.find(option);
        if (found == options.end())
            throw UsageError(name + " needs " + option);
        const char* start = found->second.c_str();
        char* end = nullptr;
        double value = std::strtod(start, &end);
        if (end == start || *end != '\0' || !std::isfinite(value))
            throw UsageError(option + " '" + found->second + "' is not a number");
        return value;
    }

    int integer(const std::string& option, int low, int high) const
    {
        double value = number(option);
        if (value != std::floor(value) || value < low || value > high)
            throw UsageError(option + " must be a whole number from " + std::to_string(low) + " to "
                             + std::to_string(high));
        return int(value);
    }

    int integer_or(const std::string& option, int fallback, int low, int high) const
    {
        return has(option) ? integer(option, low, high) : fallback;
    }
};

Command parse(int argc, char** argv)
{
    if (argc < 3)
        throw UsageError("a command and a parameter file are needed");
    Command command;
    command.name = argv[1];
    command.parameters = argv[2];
    for (int i = 3; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0 || i + 1 >= argc)
            throw UsageError("unexpected argument '" + word + "'");
        command.options[word] = argv[++i];
    }
    return command;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

double cpu_seconds() { return double(std::clock()) / CLOCKS_PER_SEC; }

// analyse

int analyse(const Command& command, const LoopParameters& p)
{
    int phases = command.integer_or("--phases", 16, 1, 64);
    double cpu_start = cpu_seconds();

    std::FILE* listing = nullptr;
    if (command.options.count("--list")) {
        listing = std::fopen(command.options.at("--list").c_str(), "w");
        if (!listing)
            throw std::runtime_error(command.options.at("--list") + ": cannot write");
        std::fprintf(listing, "run n start_phase band code gain cal_fail trim_sat locked lock_time_us vctrl_v "
                              "kvco_hz_per_v icp_a crossover_mhz phase_margin_deg\n");
    }

    double bandwidth_min = INFINITY, bandwidth_max = 0, margin_min = INFINITY;
    double lock_worst = 0;
    int lock_worst_n = 0;
    int failed_n = 0;
    int runs = 0, neighbour_runs = 0, lock_failures = 0, calibration_failures = 0, saturated = 0;
    double span = 0;
    std::map<int, CalibrationResult> typical;

    auto judge = [&](const CalibrationResult& run, const char* kind) {
        double target = run.divide * p.reference_frequency;
        double vctrl = run.locked ? run.vctrl : lock_vctrl(p, int(run.band), target);
        LinearLoop loop = linear_loop(p, int(run.band), int(run.code), vctrl, run.divide);
        double crossover = loop.crossover();
        double margin = loop.phase_margin();
        bandwidth_min = std::min(bandwidth_min, crossover);
        bandwidth_max = std::max(bandwidth_max, crossover);
        margin_min = std::min(margin_min, margin);
        if (listing)
            std::fprintf(listing, "%s %d %.4f %u %u %u %d %d %d %.4f %.4f %.5g %.5g %.4f %.3f\n", kind, run.divide,
                         run.start_phase, run.band, run.code, run.gain, int(run.cal_fail), int(run.trim_sat),
                         int(run.locked), run.lock_time * 1e6, vctrl, loop.kvco, loop.pump_current,
                         crossover / 1e6, margin);
    };

    for (int divide = 6; divide <= 10; ++divide) {
        std::vector<int> chosen;
        for (int phase = 0; phase < phases; ++phase) {
            RunSettings settings;
            settings.divide = divide;
            settings.start_phase = double(phase) / phases;
            settings.seed = std::uint64_t(divide * 100 + phase + 1);
            CalibrationResult run = run_sequence(p, settings, true);
            ++runs;
            span += run.span;

            if (run.cal_fail)
                ++calibration_failures;
            if (run.trim_sat)
                ++saturated;
            if (!run.locked) {
                ++lock_failures;
                failed_n = divide;
                std::fprintf(stderr, "bowra-model: N = %d, start phase %d/%d did not lock (band %u, code %u)\n",
                             divide, phase, phases, run.band, run.code);
            } else if (run.lock_time > lock_worst) {
                lock_worst = run.lock_time;
                lock_worst_n = divide;
            }
            judge(run, "search");
            if (std::find(chosen.begin(), chosen.end(), int(run.band)) == chosen.end())
                chosen.push_back(int(run.band));
            if (phase == 0)
                typical[divide] = run;
        }

        // neighbours that a count one off could have chosen, trimmed in their own band
        std::vector<int> extra;
        for (int band : chosen)
            for (int neighbour : neighbour_bands(p, divide, band))
                if (std::find(chosen.begin(), chosen.end(), neighbour) == chosen.end()
                    && std::find(extra.begin(), extra.end(), neighbour) == extra.end())
                    extra.push_back(neighbour);
        for (int band : extra) {
            RunSettings settings;
            settings.divide = divide;
            settings.forced_band = band;
            settings.seed = std::uint64_t(divide * 100 + 99);
            CalibrationResult run = run_sequence(p, settings, true);
            ++runs;
            ++neighbour_runs;
            span += run.span;
            if (!run.locked) {
                ++lock_failures;
                failed_n = divide;
                std::fprintf(stderr, "bowra-model: N = %d in the neighbouring band %d did not lock\n", divide, band);
            }
            judge(run, "neighbour");
        }
    }

    // jitter at N = 10 and at every other N, the worst reported
    JitterEstimate worst;
    int worst_n = 10;
    JitterEstimate at_ten;
    for (const auto& [divide, run] : typical) {
        double target = divide * p.reference_frequency;
        double vctrl = run.locked ? run.vctrl : lock_vctrl(p, int(run.band), target);
        LinearLoop loop = linear_loop(p, int(run.band), int(run.code), vctrl, divide);
        JitterEstimate estimate = estimate_jitter(loop, p, target);
        if (divide == 10)
            at_ten = estimate;
        if (estimate.total > worst.total) {
            worst = estimate;
            worst_n = divide;
        }
    }

    if (listing)
        std::fclose(listing);

    double highest = p.ring_frequency(0, p.vdd);
    print("bandwidth_min_mhz", bandwidth_min / 1e6);
    print("bandwidth_max_mhz", bandwidth_max / 1e6);
    print("phase_margin_min_deg", margin_min);
    print("pfd_gain", p.pfd_gain());
    // A run that never locked counts as the whole timeout.
    print("lock_time_us", lock_failures ? RunSettings{}.timeout * 1e6 : lock_worst * 1e6);
    print("lock_time_worst_n", lock_failures ? failed_n : lock_worst_n);
    print("lock_failures", lock_failures);
    print("cal_fail_runs", calibration_failures);
    print("trim_sat_runs", saturated);
    print("jitter_ps", worst.total * 1e12);
    print("jitter_n10_ps", at_ten.total * 1e12);
    print("jitter_worst_n", worst_n);
    print("jitter_ring_ps", worst.ring * 1e12);
    print("jitter_r_ps", worst.resistor * 1e12);
    print("jitter_pump_ps", worst.pump * 1e12);
    print("jitter_ref_ps", worst.reference * 1e12);
    print("divider_headroom", p.divider_max_frequency / highest);
    print("ring_pn_1mhz_dbc", p.ring_white_dbc);
    print("ring_flicker_corner_mhz", p.ring_flicker_corner / 1e6);
    print("runs", runs);
    print("neighbour_runs", neighbour_runs);
    print("sim_span_us", span * 1e6);
    print("cpu_s", cpu_seconds() - cpu_start);
    return 0;
}

// calibrate

int calibrate(const Command& command, const LoopParameters& p)
{
    RunSettings settings;
    settings.divide = command.integer_or("--n", 10, 6, 10);
    CalibrationResult run = run_sequence(p, settings, false);
    print("band", run.band);
    print("code", run.code);
    print("gain", run.gain);
    print("cal_fail", run.cal_fail);
    print("trim_sat", run.trim_sat);
    print("closed", run.closed);
    return 0;
}

// step

struct StepRun {
    double close = 0;
    unsigned band = 0;
    unsigned code = 0;
    std::vector<PhaseErrorSample> errors;
};

// the plant after the close, one line a sample
struct TraceSample {
    double time;
    double vctrl;
    double vz;
    double ring_frequency;
    double pump_current;
};

StepRun run_step(const LoopParameters& p, int divide, int band, int code, double fb_period, double offset, int edges,
                 std::vector<TraceSample>* trace = nullptr, double trace_step = 0)
{
    Loop loop(p, 1);
    loop.set_reset(true);
    loop.run_for(reset_hold);
    loop.set_reset(false);
    loop.run_for(3 * p.reference_period());
    if (divide != 10)
        loop.write(Register::div, unsigned(divide));
    loop.write(Register::band, unsigned(band));
    loop.write(Register::code, unsigned(code));
    loop.write(Register::ctrl, ctrl_bits::enable | ctrl_bits::out_en_on_lock | ctrl_bits::force_band
                                   | ctrl_bits::force_code);
    loop.seed_close(fb_period, offset);

    if (!loop.run_until([](const Loop& l) { return l.outputs().pfd_en; }, 10e-6))
        throw std::runtime_error("the controller did not close the loop within 10 us");
    StepRun run;
    run.close = loop.time();
    loop.clear_logs();
    double span = edges * p.reference_period() * 1.5 + 100e-9;
    auto enough = [&](const Loop& l) { return l.phase_errors().size() >= size_t(edges); };
    if (trace) {
        while (!enough(loop) && loop.time() < run.close + span) {
            trace->push_back(TraceSample{loop.time() - run.close, loop.vctrl(), loop.vz(), loop.ring_frequency(),
                                         loop.pump_current()});
            loop.run_for(trace_step);
        }
    } else {
        loop.run_until(enough, span);
    }
    if (!enough(loop))
        throw std::runtime_error("fewer than " + std::to_string(edges) + " PFD cycles after the close");
    run.band = loop.band();
    run.code = loop.code();
    run.errors = loop.phase_errors();
    return run;
}

// The first pump pulse and the release step move the ring before fb's first edge, so the seed's
// offset is searched (secant) until the first edge carries the transistors' own first offset.
int step(const Command& command, const LoopParameters& p)
{
    int divide = command.integer("--n", 6, 10);
    int band = command.integer("--band", 0, band_count - 1);
    int code = command.integer("--code", 0, code_count - 1);
    double fb_period = command.number("--fb-period");
    double offset = command.number("--offset");
    int edges = command.integer("--edges", 1, 100000);
    if (!(fb_period > 0))
        throw UsageError("--fb-period must be positive");
    if (std::abs(offset) >= p.reference_period())
        throw UsageError("--offset must lie within one reference period");

    const double tolerance = 0.01e-12;
    const int attempts = 8;
    double seed = offset;
    StepRun run = run_step(p, divide, band, code, fb_period, seed, edges);
    double miss = run.errors.front().error - offset;
    double slope = 1;
    for (int attempt = 1; attempt < attempts && std::abs(miss) > tolerance; ++attempt) {
        double next = seed - miss / slope;
        StepRun trial = run_step(p, divide, band, code, fb_period, next, edges);
        double next_miss = trial.errors.front().error - offset;
        double secant = (next_miss - miss) / (next - seed);
        if (std::isfinite(secant) && secant > 0.2)
            slope = secant;
        seed = next;
        miss = next_miss;
        run = std::move(trial);
    }
    if (std::abs(miss) > tolerance)
        throw std::runtime_error("the seeded first offset still misses by " + std::to_string(miss * 1e12) + " ps");

    // the same run again, sampled
    if (command.has("--trace")) {
        double trace_step = command.has("--trace-step") ? command.number("--trace-step") : 0.1e-9;
        if (!(trace_step > 0 && trace_step <= p.reference_period()))
            throw UsageError("--trace-step must be positive and at most one reference period");
        std::vector<TraceSample> trace;
        run_step(p, divide, band, code, fb_period, seed, edges, &trace, trace_step);
        std::FILE* file = std::fopen(command.options.at("--trace").c_str(), "w");
        if (!file)
            throw std::runtime_error(command.options.at("--trace") + ": cannot write");
        std::fprintf(file, "time vctrl vz ring_frequency pump_current\n");
        for (const TraceSample& sample : trace)
            std::fprintf(file, "%.6e %.6e %.6e %.8e %.6e\n", sample.time, sample.vctrl, sample.vz,
                         sample.ring_frequency, sample.pump_current);
        std::fclose(file);
    }

    for (int i = 0; i < edges; ++i)
        std::printf("edge = %d %.6e %.6e\n", i, run.errors[size_t(i)].time - run.close, run.errors[size_t(i)].error);
    print("close_s", run.close);
    print("band", run.band);
    print("code", run.code);
    print("seed_offset_s", seed);
    return 0;
}

// jitter

// single-sideband phase noise of each source at the ring, dBc/Hz, 20 points a decade
void write_spectrum(const std::string& path, const NoiseSources& sources)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error(path + ": cannot write");
    auto dbc = [](double psd) { return 10 * std::log10(psd / 2); };
    std::fprintf(file, "# phase noise by source at the ring, an estimate from device noise (model)\n");
    std::fprintf(file, "offset_hz ring_dbc r_dbc pump_dbc ref_dbc total_dbc\n");
    for (double decade = std::log10(offset_low); decade <= std::log10(offset_high) + 1e-9; decade += 0.05) {
        double f = std::pow(10.0, decade);
        double ring = sources.ring(f), resistor = sources.resistor(f), pump = sources.pump(f);
        double reference = sources.reference(f);
        std::fprintf(file, "%.6e %.3f %.3f %.3f %.3f %.3f\n", f, dbc(ring), dbc(resistor), dbc(pump), dbc(reference),
                     dbc(ring + resistor + pump + reference));
    }
    std::fclose(file);
}

int jitter(const Command& command, const LoopParameters& p)
{
    RunSettings settings;
    settings.divide = command.integer_or("--n", 10, 6, 10);
    settings.forced_code = command.integer("--force-code", 0, code_count - 1);
    CalibrationResult run = run_sequence(p, settings, true);
    if (!run.closed)
        throw std::runtime_error("the controller did not close the loop");

    double target = settings.divide * p.reference_frequency;
    double vctrl = run.locked ? run.vctrl : lock_vctrl(p, int(run.band), target);
    LinearLoop loop = linear_loop(p, int(run.band), int(run.code), vctrl, settings.divide);
    JitterEstimate estimate = estimate_jitter(loop, p, target);

    print("band", run.band);
    print("code", run.code);
    print("locked", run.locked);
    print("bandwidth_mhz", loop.crossover() / 1e6);
    print("phase_margin_deg", loop.phase_margin());
    print("jitter_ps", estimate.total * 1e12);
    print("jitter_ring_ps", estimate.ring * 1e12);
    print("jitter_r_ps", estimate.resistor * 1e12);
    print("jitter_pump_ps", estimate.pump * 1e12);
    print("jitter_ref_ps", estimate.reference * 1e12);
    if (command.has("--spectrum"))
        write_spectrum(command.options.at("--spectrum"), noise_sources(loop, p, target));
    return run.locked ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Command command = parse(argc, argv);
        bool needs_noise = command.name == "analyse" || command.name == "jitter";
        LoopParameters parameters =
            read_parameters(command.parameters, needs_noise ? NoiseKeys::required : NoiseKeys::optional,
                            CloseKeys::required);
        if (command.name == "analyse")
            return analyse(command, parameters);
        if (command.name == "calibrate")
            return calibrate(command, parameters);
        if (command.name == "step")
            return step(command, parameters);
        if (command.name == "jitter")
            return jitter(command, parameters);
        throw UsageError("unknown command '" + command.name + "'");
    } catch (const UsageError& error) {
        std::cerr << "bowra-model: " << error.what() << "\n" << usage_text;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "bowra-model: " << error.what() << "\n";
        return 1;
    }
}
