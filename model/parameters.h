// Loop model parameters at one corner, as written by the model bench
#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace bowra {

constexpr int band_count = 16;
constexpr int code_count = 8;

struct ParameterError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct LoopParameters {
    std::string corner;
    double vdd = 0;
    double temperature = 0;
    double reference_frequency = 0;

    std::vector<double> ring_vctrl;
    std::array<std::vector<double>, band_count> ring_frequency_table;
    double ring_lag = 0;

    std::vector<double> pump_vout;
    std::array<std::vector<double>, code_count> pump_up_table;
    std::array<std::vector<double>, code_count> pump_dn_table;
    double pump_leak = 0;

    // The op-amp that trims the up source answers charge on the dump node through a proportional and
    // integral gain with a lag, so a long pulse leaves the next ones stronger or weaker.
    std::array<double, code_count> pump_dump_capacitance{};
    std::array<double, code_count> pump_trim_proportional{};
    std::array<double, code_count> pump_trim_integral{};
    std::array<double, code_count> pump_trim_lag{};

    // vctrl and vz move together by this when the preset lets go at the close
    double preset_release_step = 0;

    // The PFD's up and dn widths against the skew of fb behind ref. The leading output stays on
    // longer than the skew says, so the pump's charge grows faster than the skew near lock.
    std::vector<double> pfd_skew;
    std::vector<double> pfd_up_width;
    std::vector<double> pfd_dn_width;
    bool has_close_dynamics = false;

    double reset_width = 0;
    double pwin_window = 0;
    double divider_delay = 0;
    double divider_max_frequency = 0;

    double resistance = 0;
    double c1 = 0;
    double c2 = 0;

    double preset_low = 0;
    double preset_mid = 0;
    double preset_high = 0;

    double ring_noise_carrier = 0;
    double ring_white_dbc = 0;
    double ring_flicker_corner = 0;
    double pump_white_noise = 0;
    double pump_flicker_corner = 0;
    double resistor_noise = 0;
    bool has_noise = false;

    double ring_frequency(int band, double vctrl) const;
    double ring_gain(int band, double vctrl) const;
    double pump_up(int code, double vout) const;
    double pump_dn(int code, double vout) const;
    // from the later of the two input edges to the fall of up or dn, for a skew of fb behind ref
    double pfd_up_clear(double skew) const;
    double pfd_dn_clear(double skew) const;
    // slope of up - dn width against skew across the two grid skews nearest zero, 1 without a table
    double pfd_gain() const;
    double reference_period() const { return 1.0 / reference_frequency; }
};

enum class NoiseKeys { required, optional };
enum class CloseKeys { required, optional };

// Throws ParameterError naming the file, the line and the key. With NoiseKeys::optional a file may
// leave out every noise key, but not some of them, and the same holds for the pump trim and preset
// release keys with CloseKeys::optional.
LoopParameters read_parameters(const std::string& path, NoiseKeys noise = NoiseKeys::required,
                               CloseKeys close = CloseKeys::optional);

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);

}  // namespace bowra
