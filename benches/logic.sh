#!/usr/bin/env bash
# ==============================================================================
# logic.sh    Decoder bench on RTL and gate netlist
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work=$SIGNOFF_DIR/logic
else
    build=${BUILD:-build}
    [[ $build = /* ]] || build=$root/$build
    work=$build/logic
fi
time_limit=300

fail() {
    echo "logic: $*" >&2
    exit 1
}

# Log excerpts go out with '=' replaced so that no log line reads as a figure.
show_log() {
    tail -n 20 "$1" | tr '=' ':' >&2
}

# ------------------------------------------------------------------------------
# Tools and kit
# ------------------------------------------------------------------------------

for name in yosys iverilog vvp; do
    command -v "$name" > /dev/null || fail "$name is not on PATH"
done
echo "logic: tools $(command -v yosys) $(command -v iverilog) $(command -v vvp)"

[[ -n "${PDK_ROOT:-}" ]] || fail "PDK_ROOT is not set"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for model in sg13g2_stdcell.v sg13g2_udp.v; do
    [[ -r $cells/$model ]] || fail "cannot read $cells/$model"
done

rm -rf "$work"
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

# Synthesise afresh into the work directory on every run, so that no stale
# netlist in build/rtl is checked and corners run side by side do not collide.
netlist=$work/rf_decoder.v
if ! timeout "$time_limit" yosys -q -l "$work/synth.log" -c "$root/rtl/synth.tcl" -- "$netlist" > /dev/null 2>&1; then
    show_log "$work/synth.log"
    fail "synthesis failed, log in $work/synth.log"
fi
[[ -s $netlist ]] || fail "synthesis wrote no netlist"

# ------------------------------------------------------------------------------
# Simulated decoder is this netlist
# ------------------------------------------------------------------------------

# The transistor-level decoder that the filter benches simulate must be the
# conversion of the gate netlist checked here, cell for cell.
python=${PYTHON:-$root/build/venv/bin/python}
[[ $python = /* ]] || python=$root/$python
simulated=${SIGNOFF_NETLIST:-${build:-$root/build}/spice/rf_decoder.spice}
[[ -r $simulated ]] || fail "cannot read the simulated netlist $simulated"
"$python" "$root/rtl/netlist_to_spice.py" "$netlist" "$work/rf_decoder.spice" > "$work/convert.log" 2>&1 \
    || { show_log "$work/convert.log"; fail "conversion to SPICE failed"; }

decoder_cards() {
    sed -n '/^\.subckt rf_decoder /,/^\.ends/p' "$1" | grep -v '^\*' | sed 's/^\.ends.*/.ends/'
}
[[ -n $(decoder_cards "$simulated") ]] || fail "no rf_decoder subcircuit in $simulated"
if ! diff <(decoder_cards "$work/rf_decoder.spice") <(decoder_cards "$simulated") > "$work/decoder.diff"; then
    fail "the simulated rf_decoder differs from the verified gate netlist, see $work/decoder.diff"
fi
echo "logic: simulated decoder matches the gate netlist"

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# The kit's cell models carry specify paths that Icarus reports as unsupported,
# so compiler messages go to a log and only a failing compile shows them.
compile() {
    local view=$1
    shift
    if ! timeout "$time_limit" iverilog -g2012 -o "$work/$view.vvp" "$@" > "$work/$view.compile.log" 2>&1; then
        show_log "$work/$view.compile.log"
        fail "iverilog failed on the $view view"
    fi
}

simulate() {
    local view=$1
    if ! timeout "$time_limit" vvp -n "$work/$view.vvp" > "$work/$view.out" 2>&1; then
        show_log "$work/$view.out"
        fail "vvp failed on the $view view"
    fi
}

figure() {
    local name=$1 output=$2 lines
    lines=$(grep -E "^$name = [0-9]+\$" "$output" || true)
    [[ $(printf '%s' "$lines" | grep -c '^') -eq 1 ]] || fail "expected one '$name' line in $output"
    echo "${lines##* }"
}

compile rtl  "$root/tests/rf_decoder_tb.sv" "$root/rtl/rf_decoder.sv"
compile gate "$root/tests/rf_decoder_tb.sv" "$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

# The figures are the sums over the RTL and gate-level runs.
total_failures=0
total_unknown=0
for view in rtl gate; do
    simulate "$view"
    output=$work/$view.out

    unparsed=$(grep '=' "$output" | grep -vE '^(failures|unknown_outputs) = [0-9]+$' || true)
    [[ -z $unparsed ]] || fail "unparsed result in the $view view: $(echo "$unparsed" | head -n 1 | tr '=' ':')"

    vectors=$(sed -nE 's/^checked ([0-9]+) vectors$/\1/p' "$output")
    [[ -n $vectors && $vectors -gt 0 ]] || fail "the $view view reports no checked vectors"

    failures=$(figure failures "$output")
    unknown=$(figure unknown_outputs "$output")
    echo "logic: $view view, $vectors vectors, $failures failures, $unknown unknown output bits"

    total_failures=$((total_failures + failures))
    total_unknown=$((total_unknown + unknown))
done

echo "failures = $total_failures"
echo "unknown_outputs = $total_unknown"
