// Trim loop of the pump's op-amp, which holds the dump node at out by trimming the up source
#pragma once

namespace bowra {

struct TrimLoop {
    double dump_capacitance = 0;
    double proportional = 0;  // A/V
    double integral = 0;      // A/V/s
    double lag = 0;           // s
};

// dump: the dump node against out; integral: its time integral; extra: the up current the trim
// has added since the pump was enabled
struct TrimState {
    double dump = 0;
    double integral = 0;
    double extra = 0;
};

// One explicit step of h with up and dn held. The dump node carries both idle currents, so it loses
// the up current while up is on and gains the dn current while dn is on. While up is off, the up
// source is steered into the dump node, and only the current that the trim has added to it since
// the enable is left unbalanced there, so that extra flows in. The dump node does not follow out,
// so a move of out counts against it.
TrimState advance(const TrimLoop& loop, const TrimState& start, bool up, bool dn, double up_current,
                  double dn_current, double out_change, double h);

}  // namespace bowra
