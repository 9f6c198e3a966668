#!/usr/bin/env bash
set -euo pipefail

die() {
    echo "decoder: ERROR: $*" >&2
    echo "decoder: no figures (the bench did not complete)" >&2
    exit 1
}

root=$(pwd)
tb="$root/benches/decoder_tb.sv"
rtl="$root/rtl/okaphase_ctrl.sv"
mapped="$root/rtl/gen/okaphase_ctrl_mapped.v"
eq_svh="$root/rtl/gen/okaphase_eq_table.svh"
eq_hex="$root/rtl/gen/okaphase_eq_table.hex"
timeout_s=300

for tool in iverilog vvp timeout awk; do
    command -v "$tool" >/dev/null 2>&1 || die "tool '$tool' not found on PATH"
done
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
for f in "$tb" "$rtl" "$mapped" "$eq_svh" "$eq_hex" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    [ -f "$f" ] || die "missing file $f"
done

echo "decoder: $(iverilog -V 2>&1 | head -n 1)"

# scratch kept after a failed run outside signoff
made_scratch=0
if [ -n "${SIGNOFF_DIR:-}" ]; then
    scratch="$SIGNOFF_DIR/decoder"
    mkdir -p "$scratch"
else
    scratch=$(TMPDIR=/tmp mktemp -d /tmp/decoder.XXXXXX)
    made_scratch=1
fi
finish() {
    rc=$?
    if [ "$made_scratch" = 1 ]; then
        if [ "$rc" = 0 ]; then rm -rf "$scratch"; else echo "decoder: logs kept in $scratch" >&2; fi
    fi
}
trap finish EXIT

# run_view NAME J GATE(0|1) SOURCES...
run_view() {
    local name=$1 j=$2 gate=$3
    shift 3
    # The RTL includes gen/okaphase_eq_table.svh; the testbench reads E(w) from the hex file.
    local defs=(-DCTRL_J="$j" -DVIEW="\"$name\"" -DEQ_HEX="\"$eq_hex\"" -I "$root/rtl")
    if [ "$gate" = 1 ]; then
        defs+=(-DGATE -DFUNCTIONAL -DUNIT_DELAY=#1)
    fi
    if ! iverilog -g2012 -o "$scratch/$name.vvp" "${defs[@]}" "$@" "$tb" \
            >"$scratch/$name.compile.log" 2>&1; then
        cat "$scratch/$name.compile.log" >&2
        die "compile of view $name failed"
    fi
    local rc=0
    timeout "$timeout_s" vvp -n "$scratch/$name.vvp" >"$scratch/$name.sim.log" 2>&1 || rc=$?
    if [ "$rc" != 0 ]; then
        tail -20 "$scratch/$name.sim.log" >&2
        die "simulation of view $name failed (exit $rc; 124 is the ${timeout_s} s time-out)"
    fi
    if grep -q -E '^(ERROR|FATAL)' "$scratch/$name.sim.log"; then
        grep -E '^(ERROR|FATAL)' "$scratch/$name.sim.log" >&2
        die "simulation of view $name reported an error"
    fi
    if ! grep -q -E "^TB_END view=$name J=$j words=32 triples=1024 " "$scratch/$name.sim.log"; then
        tail -20 "$scratch/$name.sim.log" >&2
        die "view $name did not reach the testbench's end with 32 words and 1024 control words"
    fi
    grep -E '^FAIL ' "$scratch/$name.sim.log" >>"$scratch/fails.txt" || true
    local n
    n=$(grep -c -E '^FAIL ' "$scratch/$name.sim.log" || true)
    echo "decoder: view $name (J $j): reached the end, $n failing output lines"
}

# VIEWS
: >"$scratch/fails.txt"
run_view rtl 3 0 "$rtl"
run_view mapped 3 1 "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$mapped"
run_view rtl_j2 2 0 "$rtl"
run_view rtl_j4 4 0 "$rtl"

# FIGURES
# word: distinct WORD values (of the 32) whose phase outputs break the configuration rule;
# att, hold, reset: distinct control words (WORD, ATT, EQ), of the 1024, failing that check;
# each over every view
cat "$scratch/fails.txt"
awk '
    $1 == "FAIL" {
        check = $2
        if (check != "word" && check != "att" && check != "hold" && check != "reset") { bad = 1; next }
        w = ""; a = ""; e = ""
        for (i = 3; i <= NF; i++) {
            if ($i ~ /^word=/) w = substr($i, 6)
            if ($i ~ /^att=/) a = substr($i, 5)
            if ($i ~ /^eq=/) e = substr($i, 4)
        }
        if (w !~ /^[0-9]+$/ || a !~ /^[0-9]+$/ || e !~ /^[01]$/) { bad = 1; next }
        key = (check == "word") ? w : w "/" a "/" e
        seen[check "," key] = 1
    }
    END {
        if (bad) { print "decoder: ERROR: unparsed FAIL line" > "/dev/stderr"; exit 2 }
        for (key in seen) { split(key, p, ","); n[p[1]]++ }
        printf "word_failures = %d\n", n["word"] + 0
        printf "att_failures = %d\n", n["att"] + 0
        printf "hold_failures = %d\n", n["hold"] + 0
        printf "reset_failures = %d\n", n["reset"] + 0
    }
' "$scratch/fails.txt" >"$scratch/figures.txt" || die "could not count the failures"
cat "$scratch/figures.txt"
