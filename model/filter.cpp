#include "filter.h"

#include <cmath>

namespace bowra {

FilterState Filter::short_resistor(const FilterState& start) const
{
    double shared = (c2 * start.vctrl + c1 * start.vz) / (c1 + c2);
    return FilterState{shared, shared};
}

// In normal mode the charge on both capacitors grows with the current, and the difference
// vctrl - vz relaxes through R with the series capacitance.
FilterState Filter::advance(const FilterState& start, FilterMode mode, double current, double tap,
                            double duration) const
{
    double total = c1 + c2;

    switch (mode) {
    case FilterMode::preset_bypass:
        return FilterState{tap, tap};

    case FilterMode::preset: {
        double decay = std::exp(-duration / (resistance * c1));
        return FilterState{tap, tap + (start.vz - tap) * decay};
    }

    case FilterMode::bypass: {
        FilterState shared = short_resistor(start);
        double rise = current * duration / total;
        return FilterState{shared.vctrl + rise, shared.vz + rise};
    }

    case FilterMode::normal:
        break;
    }

    double charge = c2 * start.vctrl + c1 * start.vz + current * duration;
    double tau = resistance * c1 * c2 / total;
    double settled = current * resistance * c1 / total;
    double difference = settled + (start.vctrl - start.vz - settled) * std::exp(-duration / tau);
    return FilterState{(charge + c1 * difference) / total, (charge - c2 * difference) / total};
}

}  // namespace bowra
