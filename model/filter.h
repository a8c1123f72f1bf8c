// Loop filter: C2 on vctrl, R from vctrl to vz, C1 from vz, driven by the pump current
#pragma once

namespace bowra {

struct FilterState {
    double vctrl = 0;
    double vz = 0;
};

enum class FilterMode {
    normal,         // pump into vctrl
    bypass,         // R shorted, C1 and C2 in parallel
    preset,         // vctrl held at the tap, C1 charging through R
    preset_bypass,  // both held at the tap
};

struct Filter {
    double resistance;
    double c1;
    double c2;

    // Exact for a constant current over the interval.
    FilterState advance(const FilterState& start, FilterMode mode, double current, double tap,
                        double duration) const;

    // Charge shared between C1 and C2 when R is shorted.
    FilterState short_resistor(const FilterState& start) const;
};

}  // namespace bowra
