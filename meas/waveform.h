// Reading ngspice wrdata files
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace bowra {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Signal {
    std::vector<double> time;
    std::vector<double> value;
};

struct Waveform {
    std::string path;
    std::vector<std::string> names;  // names[0] is "time"
    std::vector<double> time;
    std::vector<std::vector<double>> columns;  // one per name after time

    Signal signal(const std::string& name) const;
};

// Only the layout of `set wr_singlescale` with `set wr_vecnames` is accepted,
// because the other layouts either repeat time for every vector or carry no names.
Waveform read_wrdata(const std::string& path);

}  // namespace bowra
