#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow/seq_flow.sh  routed sequencer flow and its sign-off figures
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?seq_flow: SIGNOFF_DIR is not set}
: "${FLOW_HOME:?seq_flow: FLOW_HOME is not set}" "${PDK_ROOT:?seq_flow: PDK_ROOT is not set}"
cd "$work"

orfs=$work/orfs
results=$orfs/results/sky130hd/swadec_seq/base
reports=$orfs/reports/sky130hd/swadec_seq/base

fail() {
    echo "seq_flow: $1" >&2
    exit 1
}

# Flow
# Two threads, because CI runs the flow beside ngspice runs.
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
     SEQ_ROOT="$root" NUM_CORES=2 finish > flow.log 2>&1 \
    || { tail -n 30 flow.log >&2; fail "the flow failed, see flow.log"; }
echo "seq_flow: flow took $(( $(date +%s) - start )) s" >&2

# Figures
SEQ_RESULTS=$results SEQ_REPORTS=$reports SEQ_SDC=$root/flow/swadec_seq.sdc \
    openroad -no_splash -exit "$root/flow/report.tcl" > report.log 2>&1 \
    || { tail -n 20 report.log >&2; fail "the timing report failed"; }
grep -q '^hold_slack_pin_load_ns = ' report.log || { tail -n 20 report.log >&2; fail "the timing report stopped early"; }
grep -E '^[a-z_0-9]+ = ' report.log

# Routed netlist through the sequencer testbench
(cd "$root" && SIGNOFF_DIR=$work/routed_bench bash tb/seq_bench.sh --routed "$results/6_final.v") \
    > routed_bench.log 2>&1 || { tail -n 20 routed_bench.log >&2; fail "the testbench on the routed netlist failed"; }
sed -n 's/^\(failures\|unknown_outputs\) = /routed_\1 = /p' routed_bench.log

# Copies for the benches
python3 "$root/flow/gen_delays.py" report.log --out seq_delays.sp || fail "the delay generator failed"
python3 "$root/flow/gen_gate_paths.py" --netlist "$results/6_final.v" \
    --spef "$results/6_final.spef" --out seq_gate_paths.sp || fail "the gate path generator failed"

# Both must equal the committed copies in tb/.
same_as_committed() {
    if cmp -s "$1" "$root/tb/$1"; then
        echo "$2 = 0"
    else
        echo "$2 = 1"
        diff "$root/tb/$1" "$1" | head -n 20 >&2 || true
        return 1
    fi
}
differs=0
same_as_committed seq_delays.sp delays_mismatch || differs=1
same_as_committed seq_gate_paths.sp gate_paths_mismatch || differs=1
[ "$differs" = 0 ] || fail "tb/ differs from this run's routed delays or gate paths"
