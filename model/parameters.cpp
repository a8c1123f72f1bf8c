#include "parameters.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>

namespace bowra {

namespace {

struct Entry {
    std::vector<double> values;
    std::string text;
    int line = 0;
};

std::string trim(const std::string& text)
{
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

class Reader {
public:
    explicit Reader(const std::string& path) : path_(path)
    {
        std::ifstream file(path);
        if (!file)
            throw ParameterError(path + ": cannot open parameter file");

        std::string raw;
        int number = 0;
        while (std::getline(file, raw)) {
            ++number;
            std::string line = trim(raw.substr(0, raw.find('#')));
            if (line.empty())
                continue;

            auto equals = line.find('=');
            if (equals == std::string::npos)
                throw ParameterError(where(number) + ": garbled line, expected 'name = value'");
            std::string key = trim(line.substr(0, equals));
            std::string value = trim(line.substr(equals + 1));
            if (key.empty() || key.find_first_of(" \t") != std::string::npos)
                throw ParameterError(where(number) + ": garbled key '" + key + "'");
            if (value.empty())
                throw ParameterError(where(number) + ": key '" + key + "' has no value");
            if (entries_.count(key))
                throw ParameterError(where(number) + ": key '" + key + "' repeats line "
                                     + std::to_string(entries_[key].line));

            Entry entry;
            entry.text = value;
            entry.line = number;
            entries_[key] = entry;
        }
        lines_ = number;
    }

    std::string text(const std::string& key)
    {
        return find(key).text;
    }

    const std::vector<double>& list(const std::string& key)
    {
        Entry& entry = find(key);
        if (entry.values.empty()) {
            std::istringstream words(entry.text);
            std::string word;
            while (words >> word)
                entry.values.push_back(number(key, entry.line, word));
        }
        return entry.values;
    }

    double scalar(const std::string& key)
    {
        const auto& values = list(key);
        if (values.size() != 1)
            throw ParameterError(where(entries_[key].line) + ": key '" + key + "' holds "
                                 + std::to_string(values.size()) + " numbers, expected one");
        return values.front();
    }

    double positive(const std::string& key)
    {
        double value = scalar(key);
        if (!(value > 0))
            throw ParameterError(where(entries_[key].line) + ": key '" + key + "' must be positive");
        return value;
    }

    std::vector<double> positive_list(const std::string& key, size_t size)
    {
        const auto& values = list(key);
        int line = entries_[key].line;
        if (values.size() != size)
            throw ParameterError(where(line) + ": key '" + key + "' holds " + std::to_string(values.size())
                                 + " numbers, its grid holds " + std::to_string(size));
        for (double value : values)
            if (!(value > 0))
                throw ParameterError(where(line) + ": key '" + key + "' holds a value that is not positive");
        return values;
    }

    std::vector<double> grid(const std::string& key)
    {
        const auto& values = list(key);
        int line = entries_[key].line;
        if (values.size() < 2)
            throw ParameterError(where(line) + ": key '" + key + "' needs two grid points or more");
        for (size_t i = 1; i < values.size(); ++i)
            if (!(values[i] > values[i - 1]))
                throw ParameterError(where(line) + ": key '" + key + "' is not ascending");
        return values;
    }

    int line(const std::string& key) { return find(key).line; }

    std::string where(int line) const { return path_ + ":" + std::to_string(line); }

    bool has(const std::string& key) const { return entries_.count(key) != 0; }

    void check_all_used() const
    {
        for (const auto& [key, entry] : entries_)
            if (!used_.count(key))
                throw ParameterError(where(entry.line) + ": unknown key '" + key + "'");
    }

private:
    Entry& find(const std::string& key)
    {
        auto found = entries_.find(key);
        if (found == entries_.end())
            throw ParameterError(path_ + ":" + std::to_string(lines_) + ": missing key '" + key
                                 + "' (end of file)");
        used_[key] = true;
        return found->second;
    }

    double number(const std::string& key, int line, const std::string& word) const
    {
        const char* start = word.c_str();
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(start, &end);
        if (end == start || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw ParameterError(where(line) + ": key '" + key + "', '" + word + "' is not a number");
        return value;
    }

    std::string path_;
    std::map<std::string, Entry> entries_;
    std::map<std::string, bool> used_;
    int lines_ = 0;
};

size_t segment(const std::vector<double>& x, double at)
{
    auto upper = std::upper_bound(x.begin(), x.end(), at);
    size_t index = upper == x.begin() ? 0 : size_t(upper - x.begin()) - 1;
    return std::min(index, x.size() - 2);
}

}  // namespace

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    at = std::clamp(at, x.front(), x.back());
    size_t i = segment(x, at);
    double fraction = (at - x[i]) / (x[i + 1] - x[i]);
    return y[i] + fraction * (y[i + 1] - y[i]);
}

double LoopParameters::ring_frequency(int band, double vctrl) const
{
    return interpolate(ring_vctrl, ring_frequency_table.at(band), vctrl);
}

// Central difference over 10 mV, so a lock point on a grid node takes both neighbours' slopes.
double LoopParameters::ring_gain(int band, double vctrl) const
{
    const double half_step = 5e-3;
    double low = std::max(vctrl - half_step, ring_vctrl.front());
    double high = std::min(vctrl + half_step, ring_vctrl.back());
    return (ring_frequency(band, high) - ring_frequency(band, low)) / (high - low);
}

double LoopParameters::pump_up(int code, double vout) const
{
    return interpolate(pump_vout, pump_up_table.at(code), vout);
}

double LoopParameters::pump_dn(int code, double vout) const
{
    return interpolate(pump_vout, pump_dn_table.at(code), vout);
}

// Beyond the measured skews the lagging output's width holds and the leading one's grows with the skew.
double LoopParameters::pfd_up_clear(double skew) const
{
    double at = std::clamp(skew, pfd_skew.front(), pfd_skew.back());
    return interpolate(pfd_skew, pfd_up_width, at) - std::max(at, 0.0);
}

double LoopParameters::pfd_dn_clear(double skew) const
{
    double at = std::clamp(skew, pfd_skew.front(), pfd_skew.back());
    return interpolate(pfd_skew, pfd_dn_width, at) - std::max(-at, 0.0);
}

double LoopParameters::pfd_gain() const
{
    if (pfd_skew.empty())
        return 1.0;
    auto late = std::upper_bound(pfd_skew.begin(), pfd_skew.end(), 0.0);
    auto early = std::lower_bound(pfd_skew.begin(), pfd_skew.end(), 0.0) - 1;
    std::size_t plus = late - pfd_skew.begin(), minus = early - pfd_skew.begin();
    double difference_late = pfd_up_width[plus] - pfd_dn_width[plus];
    double difference_early = pfd_up_width[minus] - pfd_dn_width[minus];
    return (difference_late - difference_early) / (pfd_skew[plus] - pfd_skew[minus]);
}

LoopParameters read_parameters(const std::string& path, NoiseKeys noise, CloseKeys close)
{
    Reader reader(path);
    LoopParameters p;

    p.corner = reader.text("corner");
    p.vdd = reader.positive("vdd_v");
    p.temperature = reader.scalar("temp_c");
    p.reference_frequency = reader.positive("fref_hz");

    p.ring_vctrl = reader.grid("ring.vctrl_v");
    for (int band = 0; band < band_count; ++band)
        p.ring_frequency_table[band] =
            reader.positive_list("ring.band" + std::to_string(band) + ".f_hz", p.ring_vctrl.size());
    p.ring_lag = reader.scalar("ring.lag_s");
    if (p.ring_lag < 0)
        throw ParameterError(reader.where(reader.line("ring.lag_s")) + ": key 'ring.lag_s' is negative");

    p.pump_vout = reader.grid("pump.vout_v");
    for (int code = 0; code < code_count; ++code) {
        std::string stem = "pump.code" + std::to_string(code);
        p.pump_up_table[code] = reader.positive_list(stem + ".up_a", p.pump_vout.size());
        p.pump_dn_table[code] = reader.positive_list(stem + ".dn_a", p.pump_vout.size());
    }
    p.pump_leak = reader.scalar("pump.leak_a");

    p.reset_width = reader.positive("pfd.reset_width_s");
    p.pwin_window = reader.positive("pfd.pwin_window_s");
    p.divider_delay = reader.scalar("div.delay_s");
    if (p.divider_delay < 0)
        throw ParameterError(reader.where(reader.line("div.delay_s")) + ": key 'div.delay_s' is negative");
    p.divider_max_frequency = reader.positive("div.f_max_hz");

    p.resistance = reader.positive("lpf.r_ohm");
    p.c1 = reader.positive("lpf.c1_f");
    p.c2 = reader.positive("lpf.c2_f");

    p.preset_low = reader.positive("preset.low_v");
    p.preset_mid = reader.positive("preset.mid_v");
    p.preset_high = reader.positive("preset.high_v");
    if (!(p.preset_low < p.preset_mid && p.preset_mid < p.preset_high))
        throw ParameterError(reader.where(reader.line("preset.high_v"))
                             + ": key 'preset.high_v', the taps must rise from low to mid to high");

    // hand-written corner files may leave out the pump trim and the release step as a group
    p.has_close_dynamics = close == CloseKeys::required || reader.has("preset.release_step_v");
    if (p.has_close_dynamics) {
        p.preset_release_step = reader.scalar("preset.release_step_v");
        for (int code = 0; code < code_count; ++code) {
            std::string stem = "pump.code" + std::to_string(code);
            p.pump_dump_capacitance[code] = reader.positive(stem + ".dump_f");
            p.pump_trim_proportional[code] = reader.positive(stem + ".trim_a_per_v");
            p.pump_trim_integral[code] = reader.scalar(stem + ".trim_a_per_v_s");
            if (p.pump_trim_integral[code] < 0)
                throw ParameterError(reader.where(reader.line(stem + ".trim_a_per_v_s")) + ": key '" + stem
                                     + ".trim_a_per_v_s' is negative");
            p.pump_trim_lag[code] = reader.positive(stem + ".trim_lag_s");
        }

        p.pfd_skew = reader.grid("pfd.skew_s");
        if (!(p.pfd_skew.front() < 0 && p.pfd_skew.back() > 0))
            throw ParameterError(reader.where(reader.line("pfd.skew_s"))
                                 + ": key 'pfd.skew_s' must hold skews of both signs");
        p.pfd_up_width = reader.positive_list("pfd.up_width_s", p.pfd_skew.size());
        p.pfd_dn_width = reader.positive_list("pfd.dn_width_s", p.pfd_skew.size());
        for (const char* key : {"pfd.up_width_s", "pfd.dn_width_s"}) {
            bool up = std::string(key) == "pfd.up_width_s";
            for (size_t i = 0; i < p.pfd_skew.size(); ++i) {
                double clear = up ? p.pfd_up_clear(p.pfd_skew[i]) : p.pfd_dn_clear(p.pfd_skew[i]);
                if (!(clear > 0))
                    throw ParameterError(reader.where(reader.line(key)) + ": key '" + key
                                         + "' ends a pulse before the later input edge");
            }
        }
    }

    // the loop bench's files carry no noise, which only analyse and jitter read
    p.has_noise = noise == NoiseKeys::required || reader.has("noise.ring_f0_hz");
    if (!p.has_noise) {
        reader.check_all_used();
        return p;
    }
    p.ring_noise_carrier = reader.positive("noise.ring_f0_hz");
    p.ring_white_dbc = reader.scalar("noise.ring_l_white_dbc");
    p.ring_flicker_corner = reader.scalar("noise.ring_flicker_corner_hz");
    p.pump_white_noise = reader.scalar("noise.pump_white_a2hz");
    p.pump_flicker_corner = reader.scalar("noise.pump_flicker_corner_hz");
    p.resistor_noise = reader.scalar("noise.r_v2hz");
    for (const char* key : {"noise.ring_flicker_corner_hz", "noise.pump_white_a2hz",
                            "noise.pump_flicker_corner_hz", "noise.r_v2hz"})
        if (reader.scalar(key) < 0)
            throw ParameterError(reader.where(reader.line(key)) + ": key '" + key + "' is negative");

    reader.check_all_used();
    return p;
}

}  // namespace bowra
