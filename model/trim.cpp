#include "trim.h"

#include <cmath>

namespace bowra {

TrimState advance(const TrimLoop& loop, const TrimState& start, bool up, bool dn, double up_current,
                  double dn_current, double out_change, double h)
{
    double into_dump = (up ? -up_current : start.extra) + (dn ? dn_current : 0.0);
    TrimState end;
    end.dump = start.dump + h * into_dump / loop.dump_capacitance - out_change;
    end.integral = start.integral + h * (start.dump + end.dump) / 2;
    double drive = -(loop.proportional * end.dump + loop.integral * end.integral);
    end.extra = drive + (start.extra - drive) * std::exp(-h / loop.lag);
    return end;
}

}  // namespace bowra
