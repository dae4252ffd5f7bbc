#!/bin/bash
# Slot sequencer: Icarus bench and reset test, then seq driving phase_gen
set -euo pipefail

fail() {
    echo "seq_tb: $*" >&2
    exit 1
}

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
for tool in iverilog vvp ngspice envsubst timeout; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

# time limits of the co-simulation: vvp must start within a minute, and the
# whole run takes about 70 s of a core
START_SECONDS=60
RUN_SECONDS=300

# A figure must be printed exactly once, as a whole number.
figure() {
    local values
    values=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$1")
    [ "$(printf '%s' "$values" | grep -c .)" -eq 1 ] || fail "no single '$2' in $1"
    echo "$values"
}

# Icarus bench
iverilog -g2012 -s seq_tb -o "$SIGNOFF_DIR/seq_tb.vvp" \
    bench/seq_tb.sv bench/seq_reference.sv rtl/seq.sv
vvp -n "$SIGNOFF_DIR/seq_tb.vvp" > "$SIGNOFF_DIR/seq_tb.log" || fail "vvp failed, see $SIGNOFF_DIR/seq_tb.log"
grep '^mismatch' "$SIGNOFF_DIR/seq_tb.log" | head -n 10 || true
cycles=$(figure "$SIGNOFF_DIR/seq_tb.log" cycles)
bench_failures=$(figure "$SIGNOFF_DIR/seq_tb.log" failures)
unknown_outputs=$(figure "$SIGNOFF_DIR/seq_tb.log" unknown_outputs)
[ "$cycles" -gt 0 ] || fail "the Icarus bench checked no cycle"

# co-simulation with phase_gen
# ngspice lowercases the strings of a .model line, so d_cosim is given the
# vvp by a lowercase name relative to the run folder, where ngspice runs.
# A vvp that cannot load leaves the co-simulation waiting or running
# without logic, so the run must show that vvp started within START_SECONDS.
iverilog -g2012 -s seq_cosim -o "$SIGNOFF_DIR/seq_cosim.vvp" \
    bench/seq_cosim.sv bench/seq_reference.sv rtl/seq.sv
COSIM_VVP="seq_cosim.vvp" \
    envsubst '$SIGNOFF_HEADER $SIGNOFF_NETLIST $COSIM_VVP' \
    < bench/seq_tb.spice > "$SIGNOFF_DIR/seq_tb.spice"
rm -f "$SIGNOFF_DIR/cosim_started"
(cd "$SIGNOFF_DIR" && exec timeout -k 5 "$RUN_SECONDS" ngspice -b seq_tb.spice > ngspice.log 2> ngspice.err) &
ngspice_pid=$!

waited=0
while [ ! -e "$SIGNOFF_DIR/cosim_started" ] && kill -0 "$ngspice_pid" 2> /dev/null; do
    if [ "$waited" -ge "$START_SECONDS" ]; then
        kill "$ngspice_pid" 2> /dev/null || true
        wait "$ngspice_pid" || true
        fail "the co-simulation did not start within $START_SECONDS s, see $SIGNOFF_DIR/ngspice.err"
    fi
    sleep 1
    waited=$((waited + 1))
done

status=0
wait "$ngspice_pid" || status=$?
[ -e "$SIGNOFF_DIR/cosim_started" ] \
    || fail "the co-simulation never started (vvp could not load seq_cosim.vvp), see $SIGNOFF_DIR/ngspice.err"
[ "$status" -ne 124 ] && [ "$status" -ne 137 ] || fail "the co-simulation did not finish within $RUN_SECONDS s"
[ "$status" -eq 0 ] || fail "ngspice failed with exit code $status, see $SIGNOFF_DIR/ngspice.err"

# ngspice ends its progress lines with a carriage return, and the
# reference's lines can follow one on the same line.
tr '\r' '\n' < "$SIGNOFF_DIR/ngspice.log" > "$SIGNOFF_DIR/cosim.log"
if grep -i 'error' "$SIGNOFF_DIR/cosim.log" "$SIGNOFF_DIR/ngspice.err"; then
    fail "ngspice reported an error"
fi
grep '^cosim mismatch' "$SIGNOFF_DIR/cosim.log" | head -n 10 || true
cosim_cycles=$(figure "$SIGNOFF_DIR/cosim.log" cosim_cycles)
cosim_failures=$(figure "$SIGNOFF_DIR/cosim.log" cosim_failures)
[ "$cosim_cycles" -gt 0 ] || fail "the co-simulation checked no cycle"

echo "cycles = $cycles"
echo "bench_failures = $bench_failures"
echo "cosim_cycles = $cosim_cycles"
echo "cosim_failures = $cosim_failures"
echo "failures = $((bench_failures + cosim_failures))"
echo "unknown_outputs = $unknown_outputs"
