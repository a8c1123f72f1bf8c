// bowra-measure: prints clock and loop figures from an ngspice wrdata file
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "measure.h"
#include "waveform.h"

namespace {

using namespace bowra;

const char* usage_text = R"(usage: bowra-measure SUBCOMMAND [options] FILE

FILE is written by ngspice `wrdata` after `set wr_singlescale` and `set wr_vecnames`.
Times are in seconds. --from and --to bound the window (default: the whole record).

  period   --signal V --threshold X
           prints period_mean_ns, period_min_ns, period_max_ns, frequency_ghz
  duty     --signal V --threshold X
           prints duty_mean_pct, duty_min_pct, duty_max_pct
  phase    --ref V --fb V --threshold X --tolerance S --hold S [--sequence OUT]
           prints settle_ns (counted from --from), hold_pp_ps, final_ps, settled,
           and with --sequence writes the phase error at each reference edge
  spur     --signal V --threshold X [--offset HZ] [--jitter]
           prints spur_dbc (offset 100e6 unless given), with --jitter also
           period_jitter_rms_ps and period_jitter_pp_ps
  average  --signal V [--scale K]
           prints average (the mean of the signal times K)
  edges    --signal V --threshold X
           prints first_rise_s, last_rise_s and rise_count in the window
  first-pulse --signal V --threshold X
           prints first_pulse_pct, the first high pulse in the window against
           half the mean period of the four after it
  last-pulse --signal V --threshold X
           prints last_pulse_pct, the last high pulse in the window against
           half the mean period of the four before it; the window must end
           after that pulse
  step-error --model MODEL --until S
           FILE and MODEL are phase error sequences (time phase_error), paired
           by index; prints step_error_pct, 100 times the rms difference over
           the rms of FILE's error, for FILE's edges up to S
)";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Command {
    std::string name;
    std::map<std::string, std::string> options;
    std::string file;

    bool has(const std::string& option) const { return options.count(option) != 0; }

    std::string text(const std::string& option) const
    {
        auto found = options.find(option);
        if (found == options.end())
            throw UsageError(name + " needs --" + option);
        return found->second;
    }

    double number(const std::string& option) const
    {
        std::string value = text(option);
        char* end = nullptr;
        double result = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || !std::isfinite(result))
            throw UsageError("--" + option + " takes a number, not '" + value + "'");
        return result;
    }

    double number(const std::string& option, double fallback) const
    {
        return has(option) ? number(option) : fallback;
    }

    Window window() const
    {
        Window window;
        window.from = number("from", window.from);
        window.to = number("to", window.to);
        return window;
    }
};

const std::map<std::string, std::set<std::string>> valued_options = {
    {"period", {"signal", "threshold", "from", "to"}},
    {"duty", {"signal", "threshold", "from", "to"}},
    {"phase", {"ref", "fb", "threshold", "tolerance", "hold", "sequence", "from", "to"}},
    {"spur", {"signal", "threshold", "offset", "from", "to"}},
    {"average", {"signal", "scale", "from", "to"}},
    {"edges", {"signal", "threshold", "from", "to"}},
    {"first-pulse", {"signal", "threshold", "from", "to"}},
    {"last-pulse", {"signal", "threshold", "from", "to"}},
    {"step-error", {"model", "until"}},
};

const std::map<std::string, std::set<std::string>> flag_options = {
    {"spur", {"jitter"}},
};

Command parse(int argc, char** argv)
{
    if (argc < 2)
        throw UsageError("no subcommand");

    Command command;
    command.name = argv[1];
    if (valued_options.count(command.name) == 0)
        throw UsageError("unknown subcommand '" + command.name + "'");
    const std::set<std::string>& valued = valued_options.at(command.name);
    std::set<std::string> flags;
    if (flag_options.count(command.name) != 0)
        flags = flag_options.at(command.name);

    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            if (!command.file.empty())
                throw UsageError("more than one file ('" + command.file + "' and '" + word + "')");
            command.file = word;
            continue;
        }

        std::string option = word.substr(2);
        if (flags.count(option) != 0) {
            command.options[option] = "";
        } else if (valued.count(option) != 0) {
            if (i + 1 >= argc)
                throw UsageError(word + " needs a value");
            command.options[option] = argv[++i];
        } else {
            throw UsageError(command.name + " has no option " + word);
        }
    }

    if (command.file.empty())
        throw UsageError("no waveform file");
    return command;
}

void print(const char* name, double value)
{
    std::printf("%s = %.10g\n", name, value);
}

void write_sequence(const std::string& path, const std::vector<Sample>& sequence)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error(path + ": cannot write file");
    std::fprintf(file, "time phase_error\n");
    for (const Sample& sample : sequence)
        std::fprintf(file, "%.9e %.9e\n", sample.time, sample.value);
    std::fclose(file);
}

std::vector<Sample> sequence(const Waveform& wave)
{
    Signal error = wave.signal("phase_error");
    std::vector<Sample> samples;
    for (size_t index = 0; index < error.time.size(); ++index)
        samples.push_back({error.time[index], error.value[index]});
    return samples;
}

void run(const Command& command)
{
    Waveform wave = read_wrdata(command.file);
    Window window = command.window();

    if (command.name == "period") {
        Stats period = period_stats(wave.signal(command.text("signal")), command.number("threshold"), window);
        print("period_mean_ns", period.mean * 1e9);
        print("period_min_ns", period.min * 1e9);
        print("period_max_ns", period.max * 1e9);
        print("frequency_ghz", 1e-9 / period.mean);

    } else if (command.name == "duty") {
        Stats duty = duty_cycle(wave.signal(command.text("signal")), command.number("threshold"), window);
        print("duty_mean_pct", duty.mean);
        print("duty_min_pct", duty.min);
        print("duty_max_pct", duty.max);

    } else if (command.name == "phase") {
        Signal ref = wave.signal(command.text("ref"));
        Signal fb = wave.signal(command.text("fb"));
        double threshold = command.number("threshold");
        check_window(ref, window);

        std::vector<double> ref_edges = in_window(crossings(ref, threshold, Edge::rising), window);
        std::vector<double> fb_edges = crossings(fb, threshold, Edge::rising);
        std::vector<Sample> errors = phase_error(ref_edges, fb_edges);
        if (command.has("sequence"))
            write_sequence(command.text("sequence"), errors);

        Settling result = settling(errors, command.number("tolerance"), command.number("hold"));
        double origin = std::isfinite(window.from) ? window.from : wave.time.front();

        // An error that never settles reports the whole record, so any bound on settle_ns shorter than it fails.
        double settled_at = result.settled ? result.settle_time : errors.back().time;
        print("settle_ns", (settled_at - origin) * 1e9);
        print("hold_pp_ps", result.hold_pp * 1e12);
        print("final_ps", result.final_value * 1e12);
        print("settled", result.settled ? 1 : 0);

    } else if (command.name == "spur") {
        Signal clock = wave.signal(command.text("signal"));
        check_window(clock, window);
        std::vector<double> edges = in_window(crossings(clock, command.number("threshold"), Edge::rising), window);
        Spur spur = reference_spur(edges, command.number("offset", 100e6));
        print("spur_dbc", spur.dbc);
        if (command.has("jitter")) {
            Jitter jitter = period_jitter(edges);
            print("period_jitter_rms_ps", jitter.rms * 1e12);
            print("period_jitter_pp_ps", jitter.pp * 1e12);
        }

    } else if (command.name == "average") {
        print("average", command.number("scale", 1) * average(wave.signal(command.text("signal")), window));

    } else if (command.name == "edges") {
        Signal signal = wave.signal(command.text("signal"));
        check_window(signal, window);
        std::vector<double> edges = in_window(crossings(signal, command.number("threshold"), Edge::rising), window);
        if (edges.empty())
            throw MeasureError("no rising edge in the window");
        print("first_rise_s", edges.front());
        print("last_rise_s", edges.back());
        print("rise_count", edges.size());

    } else if (command.name == "first-pulse") {
        print("first_pulse_pct", 100 * first_pulse_fraction(wave.signal(command.text("signal")),
                                                             command.number("threshold"), window));

    } else if (command.name == "last-pulse") {
        print("last_pulse_pct", 100 * last_pulse_fraction(wave.signal(command.text("signal")),
                                                           command.number("threshold"), window));

    } else if (command.name == "step-error") {
        print("step_error_pct", 100 * step_error(sequence(wave), sequence(read_wrdata(command.text("model"))),
                                                 command.number("until")));
    }
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc == 2 && (std::string(argv[1]) == "--help" || std::string(argv[1]) == "-h")) {
        std::cout << usage_text;
        return 0;
    }

    try {
        Command command = parse(argc, argv);
        try {
            run(command);
        } catch (const MeasureError& error) {
            std::string message = error.what();
            if (message.rfind(command.file, 0) != 0)
                message = command.file + ": " + message;
            throw MeasureError(message);
        }
    } catch (const UsageError& error) {
        std::cerr << "bowra-measure: " << error.what() << "\n\n" << usage_text;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "bowra-measure: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
