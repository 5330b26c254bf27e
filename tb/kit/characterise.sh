#!/usr/bin/env bash
# usage: tb/kit/characterise.sh [line [--schematic] | cases]
set -euo pipefail
cd "$(dirname "$0")/../.."

models="${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined"
scratch=build/kit
kit=config/kit.toml
jobs=3

fail() {
    echo "characterise: $*" >&2
    exit 1
}

[ -f "$models/continuous/models_fet.spice" ] || fail "no sky130A combined models under $models"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"

ngspice_version() {
    ngspice -v | grep -o 'ngspice-[0-9]*' | head -n 1
}

# model includes of one corner, in the order signoff writes them
corner_include() {
    local process=$1 resistor=$2 temperature=$3 vdd=$4
    local parameters=$resistor rescap=$resistor
    [ "$resistor" = typical ] && parameters=nom
    cat <<EOF
* $process, res and cap $resistor, $temperature C, VDD $vdd V
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $models/continuous/parameters_fet_$process.spice
.include $models/continuous/parameters_res_$parameters.spice
.include $models/continuous/parameters_cap_$parameters.spice
.include $models/continuous/models_global.spice
.include $models/continuous/models_fet.spice
.include $models/continuous/models_bjt.spice
.include $models/continuous/models_diodes.spice
.include $models/continuous/models_resistors.spice
.include $models/continuous/models_capacitors.spice
.include $models/corners/$process.spice
.include $models/corners/$process/specialized_cells.spice
.include $models/rescap/res_${rescap}__cap_${rescap}.spice
.include $models/rescap/res_${rescap}__cap_${rescap}__lin.spice
.option seed=1
.temp $temperature
.param vdd=$vdd
EOF
}

# one ngspice run in its own folder: NAME DECK PROCESS RESISTOR TEMPERATURE VDD
simulate() {
    local name=$1 deck=$2
    local folder=$scratch/$name
    rm -rf "$folder"
    mkdir -p "$folder"
    corner_include "$3" "$4" "$5" "$6" >"$folder/corner.inc"
    cp "$deck" "$folder/run.sp"
    echo "set num_threads=1" >"$folder/.spiceinit"
    local status=0
    (cd "$folder" && timeout 300 ngspice -b run.sp >run.log 2>&1) || status=$?
    if [ $status -ne 0 ] || grep -q "^Error\|Error:" "$folder/run.log"; then
        echo "$name: ngspice failed, see $folder/run.log" >"$folder/failed"
    fi
}

# runs as "NAME DECK PROCESS RESISTOR TEMPERATURE VDD", at most $jobs at a time
simulate_all() {
    local runs=("$@")
    mkdir -p "$scratch"
    for run in "${runs[@]}"; do
        while [ "$(jobs -rp | wc -l)" -ge $jobs ]; do
            wait -n || true
        done
        # shellcheck disable=SC2086
        simulate $run &
    done
    wait
    for run in "${runs[@]}"; do
        local name=${run%% *}
        [ -f "$scratch/$name/failed" ] && fail "$(cat "$scratch/$name/failed")"
    done
    return 0
}

devices() {
    local runs=()
    for process in tt ss ff sf fs; do
        runs+=("mos_$process tb/kit/mos.sp $process typical 27 1.8")
    done
    for resistor in typical high low; do
        runs+=("resistor_$resistor tb/kit/resistor.sp tt $resistor 27 1.8")
    done
    runs+=(
        "shifter_tt tb/kit/shifter.sp tt typical 27 1.8"
        "shifter_ss_hot tb/kit/shifter.sp ss high 125 1.62"
        "shifter_ff_cold tb/kit/shifter.sp ff low -40 1.98"
        "shifter_sf_cold tb/kit/shifter.sp sf typical -40 1.62"
        "shifter_fs_hot tb/kit/shifter.sp fs typical 125 1.98"
        "cathode_tt tb/kit/cathode.sp tt typical 27 1.8"
        "bias_tt tb/kit/bias.sp tt typical 27 1.8"
        "bias_ss_hot tb/kit/bias.sp ss high 125 1.62"
        "bias_ff_cold tb/kit/bias.sp ff low -40 1.98"
        "bias_sf_cold tb/kit/bias.sp sf typical -40 1.62"
        "bias_fs_hot tb/kit/bias.sp fs typical 125 1.98"
    )
    simulate_all "${runs[@]}"
    python3 tb/kit/kit.py devices "$scratch" "$kit" "$(ngspice_version)"
}

# unit delay fit and mux delay from the line tuning bench at the locked corners
line() {
    local netlist=extracted flag=""
    if [ "${1:-}" = --schematic ]; then
        netlist=schematic
        flag=--schematic
    fi
    local folder=$scratch/line
    rm -rf "$folder"
    mkdir -p "$folder"
    CARGO_BUILD_JOBS=$jobs make -s all >"$folder/make.out" 2>&1 || fail "make all failed, see $folder/make.out"
    local status=0
    # shellcheck disable=SC2086
    signoff sim signoff/towl.toml line_tuning --corner tt,ss_hot,ff_cold,sf_cold,fs_hot -j $jobs $flag >"$folder/signoff.out" 2>&1 || status=$?
    [ $status -eq 0 ] || fail "signoff sim line_tuning failed, see $folder/signoff.out"
    for corner in tt ss_hot ff_cold sf_cold fs_hot; do
        mkdir -p "$folder/$corner"
        for log in run.log post.log; do
            cp "build/signoff/towl.sim.line_tuning/spec/line_tuning/$corner/$log" "$folder/$corner/" ||
                fail "line_tuning $corner left no $log"
        done
    done

    # tt at the ends of the temperature range, for the bias cell's temperature law
    status=0
    # shellcheck disable=SC2086
    signoff sim signoff/towl.toml line_tuning --corner tt --at temp=-40,125 -j 2 $flag >"$folder/signoff_temperature.out" 2>&1 || status=$?
    [ $status -eq 0 ] || fail "signoff sim line_tuning at -40 and 125 C failed, see $folder/signoff_temperature.out"
    for temperature in -40 125; do
        mkdir -p "$folder/tt_$temperature"
        cp "build/signoff/towl.sim.line_tuning/spec/line_tuning/tt_temp_$temperature.0/run.log" "$folder/tt_$temperature/" ||
            fail "line_tuning tt at $temperature C left no run.log"
    done
    python3 tb/kit/kit.py line "$folder" "$kit" "$netlist" config/default.toml "$(ngspice_version)" tests/cases/line_delay_tt.txt
}

# ngspice results that the sizing tests compare with, at tt
cases() {
    local names=(dead_time_tt threshold_tt shifter_tt) runs=()
    for name in "${names[@]}"; do
        runs+=("case_$name tests/cases/$name.sp tt typical 27 1.8")
    done
    simulate_all "${runs[@]}"
    for name in "${names[@]}"; do
        python3 tb/kit/kit.py case "$scratch/case_$name" "tests/cases/$name.sp" "tests/cases/$name.txt" "$(ngspice_version)"
        echo "characterise: wrote tests/cases/$name.txt"
    done
}

case "${1:-devices}" in
    devices)
        devices
        echo "characterise: wrote $kit"
        ;;
    line)
        line "${2:-}"
        echo "characterise: wrote $kit and tests/cases/line_delay_tt.txt"
        ;;
    cases) cases ;;
    *) fail "unknown target '$1': use no argument for the devices, 'line' for the unit fit or 'cases' for the test results" ;;
esac
