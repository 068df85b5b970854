#!/bin/sh
# Builds build/layout/out_stage.gds: the kit's PCell devices from KLayout, then the drawing in Magic.
set -e
cd "$(dirname "$0")/.."
mkdir -p build/layout
KLAYOUT_PATH="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout" "${PYTHON_EXE:-python3}" layout/devices.py build/layout/devices.gds
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" layout/out_stage.tcl \
    > build/layout/magic.log 2>&1 < /dev/null
grep -q "Generating output for cell out_stage" build/layout/magic.log
test -s build/layout/out_stage.gds
