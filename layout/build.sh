#!/bin/bash
# Builds build/layout/pfd_pump.gds from layout/pfd_pump.tcl
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/layout
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
python=${PYTHON_EXE:-python3}

mkdir -p "$out"
rm -f "$out/pfd_pump.gds" "$out/pfd_pump_magic.gds"

# Magic runs in the build folder, so nothing it writes lands in the source tree
cd "$out"
magic -dnull -noconsole -rcfile "$rc" "$root/layout/pfd_pump.tcl" > magic.log 2>&1 < /dev/null || true
if ! grep -q "^pfd_pump: " magic.log || [ ! -s pfd_pump.gds ]; then
    grep -i "error" magic.log | tail -20 >&2 || true
    echo "build.sh: Magic did not write pfd_pump.gds, see $out/magic.log" >&2
    exit 1
fi
grep "^pfd_pump: \|^Magic DRC: [0-9]" magic.log
mv pfd_pump.gds pfd_pump_magic.gds

# Magic leaves out EXTBlock (111/0) over rppd and rhigh, and nSD (7/0) over rhigh, so both are
# copied here from each resistor's SalBlock, as the kit's own resistor cells draw them.
"$python" - pfd_pump_magic.gds pfd_pump.gds <<'PY'
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
salblock = layout.find_layer(28, 0)
if salblock is None:
    sys.exit("build.sh: no SalBlock in the GDS, so no resistor was drawn")
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith(("rppd", "rhigh")):
        continue
    for shape in cell.shapes(salblock).each():
        cell.shapes(extblock).insert(shape.polygon)
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).insert(shape.polygon)
        count += 1
if count == 0:
    sys.exit("build.sh: no resistor cell found in the GDS")
layout.write(sys.argv[2])
print(f"build.sh: EXTBlock on {count} resistor bodies")
PY
rm -f pfd_pump_magic.gds
