#!/usr/bin/env bash
# usage: tests/rtl/run.sh
set -u
cd "$(dirname "$0")/../.."

here=tests/rtl
out=build/rtl
status=0
mkdir -p "$out"

pass() { echo "PASS $1${2:+ $2}"; }
fail() { echo "FAIL $1${2:+ $2}"; status=1; }

for tool in iverilog vvp verilator; do
    if ! command -v "$tool" >/dev/null; then
        fail "rtl_tools" "$tool is not installed"
        exit 1
    fi
done

# lint: every warning is fixed or waived in the source with its reason
for n in 8 9 10; do
    if verilator --lint-only -Wall -GN=$n rtl/lock_fsm.v >"$out/verilator_n$n.log" 2>&1; then
        pass "lint_verilator_n$n"
    else
        fail "lint_verilator_n$n" "see $out/verilator_n$n.log"
    fi
done
if iverilog -g2005 -Wall -o /dev/null rtl/lock_fsm.v >"$out/iverilog_lint.log" 2>&1 &&
        [ ! -s "$out/iverilog_lint.log" ]; then
    pass lint_iverilog
else
    fail lint_iverilog "see $out/iverilog_lint.log"
fi

lock_cases="cold_lock frozen_after_lock threshold_0p95 threshold_0p95_code_held
    threshold_0p05 threshold_0p05_code_held relock_cold pd_clears_locked relock_kept
    relock_window fallback_up fallback_down slow_at_reset_row_over_t slow_at_reset offset_plus_row_above_t
    offset_plus_row_below_t offset_minus_row_above_t offset_minus_row_below_t
    regulator_tau_3 metastable_band_0p3_code dead_row_early0_slow0 dead_row_early0_slow1
    dead_row_early1_slow0 dead_row_early1_slow1 stuck_early_low stuck_early_high
    stuck_slow_high random_every_cycle random_runs_1_to_3 pd_mid_search reset_during_pd
    preload_in_pd preload_in_pd_beyond_window"
sweep_cases="sweep_final_code sweep_limit_200 sweep_cold_budget sweep_relock_budget
    sweep_fallback_budget sweep_cold_table_95 sweep_relock_table_40 sweep_fallback_table_135
    near_final_code near_limit_200 near_cold_table_95 near_relock_table_40 near_fallback_table_135"
interrupt_cases="interrupted_search_pd1 interrupted_search_pd2 interrupted_search_pd5
    interrupted_search_pd12 interrupted_fallback_search_pd5 interrupted_near_search_pd1
    interrupted_near_search_pd2 interrupted_near_search_pd5 interrupted_near_search_pd12
    interrupted_near_fallback_search_pd5"
meter_cases="meter_count_60 meter_budget_60_at_60 meter_count_61 meter_budget_60_at_61
    meter_limit_200_at_200 meter_limit_200_at_201 meter_count_1 meter_no_lock
    meter_unknown_lock meter_worse_ascending meter_worse_descending
    meter_worse_missing_first meter_worse_missing_second"

# one bench in its own run folder; every expected case prints exactly one line
bench() {
    local name=$1 n=$2 cases=$3 prefix=$4
    shift 4
    local run=$out/${name}${n:+_n$n}
    rm -rf "$run"
    mkdir -p "$run"
    if ! iverilog -g2005 -Wall ${n:+-P$name.N=$n} -I $here -o "$run/$name.vvp" \
            $here/$name.v "$@" >"$run/iverilog.log" 2>&1; then
        fail "$name${n:+_n$n}" "does not compile, see $run/iverilog.log"
        return
    fi
    if ! (cd "$run" && vvp -n "$name.vvp" >log.txt 2>&1); then
        fail "$name${n:+_n$n}" "the run stopped, see $run/log.txt"
    fi
    local log=$run/log.txt
    grep -E '^(PASS|FAIL|stat) ' "$log"
    grep -q "^DONE $name" "$log" || fail "$name${n:+_n$n}" "no DONE line, see $log"
    if grep -q "watchdog" "$log"; then
        fail "$name${n:+_n$n}" "watchdog"
    fi
    local case count
    for case in $cases; do
        count=$(grep -cE "^(PASS|FAIL) $prefix$case( |$)" "$log")
        if [ "$count" -ne 1 ]; then
            fail "$prefix$case" "printed $count times"
        elif grep -qE "^FAIL $prefix$case( |$)" "$log"; then
            status=1
        fi
    done
    count=$(grep -cE '^(PASS|FAIL) ' "$log")
    if [ "$count" -ne "$(echo $cases | wc -w)" ]; then
        fail "$name${n:+_n$n}" "$count result lines for $(echo $cases | wc -w) cases"
    fi
}

bench tb_meter "" "$meter_cases" ""
# tb_lock picks its slopes for 10 and 8 bits only
for n in 10 9 8; do
    if [ "$n" != 9 ]; then
        bench tb_lock $n "$lock_cases" "n${n}_" $here/row_model.v rtl/lock_fsm.v
    fi
    bench tb_sweep $n "$sweep_cases" "n${n}_" $here/row_model.v rtl/lock_fsm.v
    bench tb_interrupt $n "$interrupt_cases" "n${n}_" $here/row_model.v rtl/lock_fsm.v
done

exit $status
