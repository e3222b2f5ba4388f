#!/usr/bin/env bash
# usage: tests/cosim/run.sh
# needs the models that make builds under build/cosim/model_n8 and model_n10
set -u
cd "$(dirname "$0")/../.."

here=tests/cosim
out=build/cosim
status=0
export PYTHONDONTWRITEBYTECODE=1
export OMP_NUM_THREADS=1
mkdir -p "$out"

pass() { echo "PASS $1${2:+ $2}"; }
fail() { echo "FAIL $1${2:+ $2}"; status=1; }

for tool in iverilog vvp ngspice verilator python3 patch; do
    if ! command -v "$tool" >/dev/null; then
        fail "cosim_tools" "$tool is not installed"
        exit 1
    fi
done

# the comparison's own tests
if python3 -m unittest discover -s "$here" -p 'test_*.py' >"$out/unittest.log" 2>&1; then
    pass cosim_script_tests
else
    tail -n 20 "$out/unittest.log"
    fail cosim_script_tests
fi

# icarus run of a stimulus: nominal, early or late event delays, or a given dac latency
icarus() {
    local run=$1 stimulus=$2 variant=$3 table=$4 latency=${5:-}
    local args
    args=$(python3 $here/cosim.py icarus-args "$stimulus" "$variant" "$table") || return 1
    if [ -n "$latency" ]; then
        args=$(echo "$args" | sed "s/+latency=[0-9.]*/+latency=$latency/")
    fi
    # shellcheck disable=SC2086
    vvp -n "$run/tb_cosim.vvp" $args >"$run/icarus_$(basename "$table" .txt).log" 2>&1 &&
        grep -q "^DONE tb_cosim" "$run/icarus_$(basename "$table" .txt).log"
}

# deck run of a stimulus with a model
spice() {
    local run=$1 stimulus=$2 model=$3
    python3 $here/cosim.py deck "$run" "$stimulus" "$model" || return 1
    (cd "$run" && ngspice -b lock_cosim.cir >ngspice.log 2>&1) || return 1
    grep -q "Simulation executed" "$run/ngspice.log" || return 1
    python3 $here/cosim.py table "$run/cosim.txt" "$stimulus" "$run/ngspice.txt"
}

same() { python3 $here/cosim.py compare "$1" "$2" >"$3" 2>&1; }

for n in 10 8; do
    stimulus=$here/stimulus_n$n.txt
    model=$out/model_n$n
    run=$out/run_n$n
    rm -rf "$run"
    mkdir -p "$run"

    if [ ! -f "$model/lock_fsm.so" ]; then
        fail "cosim_n$n" "$model/lock_fsm.so is missing (make builds it)"
        continue
    fi
    if ! iverilog -g2005 -Ptb_cosim.N=$n -I tests/rtl -o "$run/tb_cosim.vvp" \
            $here/tb_cosim.v tests/rtl/row_model.v rtl/lock_fsm.v >"$run/iverilog.log" 2>&1; then
        fail "cosim_n$n" "icarus compile failed, see $run/iverilog.log"
        continue
    fi
    ok=1
    for variant in nominal early late; do
        icarus "$run" "$stimulus" $variant "$run/icarus_$variant.txt" || ok=0
    done
    icarus "$run" "$stimulus" nominal "$run/icarus_half.txt" 0.5 || ok=0
    icarus "$run" "$stimulus" nominal "$run/icarus_late_dac.txt" 1.25 || ok=0
    if [ $ok -eq 0 ]; then
        fail "cosim_n$n" "an icarus run failed in $run"
        continue
    fi

    # a few picoseconds either way must not matter, or the stimulus is too marginal to compare
    if same "$run/icarus_nominal.txt" "$run/icarus_early.txt" "$run/stable_early.log" &&
            same "$run/icarus_nominal.txt" "$run/icarus_late.txt" "$run/stable_late.log"; then
        pass "cosim_n${n}_stimulus_stable"
    else
        fail "cosim_n${n}_stimulus_stable" "icarus runs differ with the event delays moved by 2 ps"
    fi

    if ! spice "$run" "$stimulus" "$model"; then
        fail "cosim_n$n" "the deck did not run, see $run/ngspice.log"
        continue
    fi
    if same "$run/icarus_nominal.txt" "$run/ngspice.txt" "$run/compare.log"; then
        pass "cosim_n$n" "$(cat "$run/compare.log")"
    else
        head -n 5 "$run/compare.log"
        fail "cosim_n$n" "d_cosim and icarus code sequences differ"
    fi

    # the comparison sees a dac half a period early or a quarter late
    if ! same "$run/icarus_half.txt" "$run/ngspice.txt" "$run/half.log" &&
            ! same "$run/icarus_late_dac.txt" "$run/ngspice.txt" "$run/late_dac.log"; then
        pass "cosim_n${n}_latency_matters"
    else
        fail "cosim_n${n}_latency_matters" "a wrong dac latency in the icarus run is not seen"
    fi
done

# planted difference: a patched copy of the state machine in d_cosim
fault=$out/fault_last_vote
rm -rf "$fault"
mkdir -p "$fault/src/rtl" "$fault/model"
cp rtl/lock_fsm.v "$fault/src/rtl/"
if [ ! -f "$out/run_n10/icarus_nominal.txt" ]; then
    fail cosim_planted_difference "no icarus run of the n = 10 stimulus"
elif ! (cd "$fault/src" && patch -p1 --quiet) <tests/faults/lock_fsm_last_vote.patch; then
    fail cosim_planted_difference "the patch does not apply"
elif ! (cd "$fault/model" && ngspice -b vlnggen -- -GN=10 ../src/rtl/lock_fsm.v >build.log 2>&1) ||
        [ ! -f "$fault/model/lock_fsm.so" ]; then
    fail cosim_planted_difference "the patched model did not build, see $fault/model/build.log"
elif ! spice "$fault/run" "$here/stimulus_n10.txt" "$fault/model"; then
    fail cosim_planted_difference "the deck did not run, see $fault/run/ngspice.log"
elif same "$out/run_n10/icarus_nominal.txt" "$fault/run/ngspice.txt" "$fault/compare.log"; then
    fail cosim_planted_difference "the patched model agrees with icarus"
else
    pass cosim_planted_difference "$(tail -n 1 "$fault/compare.log")"
fi

exit $status
