#!/bin/sh
# ============================================================================
# run.sh   Icarus run of the synthesised phase logic
# ============================================================================
set -eu

cd "$(dirname "$0")/../.."
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
netlist=build/phase/cabvor_phase.v
sim=build/phase/tb_cabvor_phase.vvp
log=build/phase/tb_cabvor_phase.log

if [ ! -f "$netlist" ]; then
    echo "run.sh: $netlist not found, run python3 scripts/synth_phase.py first" >&2
    exit 1
fi

# The kit models draw many unsupported-specify notices, so they go to a file
if ! iverilog -g2012 -I benches -o "$sim" -s tb_cabvor_phase \
        tests/phase/tb_cabvor_phase.sv "$netlist" \
        "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" 2> build/phase/iverilog.log; then
    cat build/phase/iverilog.log >&2
    exit 1
fi

vvp -n "$sim" | tee "$log"
grep -q "^[1-9][0-9]* passed, 0 failed$" "$log"
