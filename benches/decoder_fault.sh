#!/usr/bin/env bash
# Planted-fault test of the decoder bench: applies tests/faults/decoder_latch_enable.patch
# (a deliberate test bug: the latch enable stuck high) to a copy of the RTL,
# runs benches/decoder.sh on that copy, and passes only if the bench completes
# and reports hold_failures > 0. Run from the project root.
# Scratch: $SIGNOFF_DIR/decoder_fault if set, else a mktemp folder (removed).
set -euo pipefail

die() { echo "decoder-fault: FAIL: $*" >&2; exit 1; }

root=$(pwd)
patchfile="$root/tests/faults/decoder_latch_enable.patch"
command -v patch >/dev/null 2>&1 || die "tool 'patch' not found on PATH"
[ -f "$patchfile" ] || die "missing $patchfile"

if [ -n "${SIGNOFF_DIR:-}" ]; then
    scratch="$SIGNOFF_DIR/decoder_fault"
    rm -rf "$scratch"
    mkdir -p "$scratch"
else
    scratch=$(TMPDIR=/tmp mktemp -d /tmp/decoder_fault.XXXXXX)
    trap 'rm -rf "$scratch"' EXIT
fi

mkdir -p "$scratch/copy/rtl"
cp "$root/rtl/okaphase_ctrl.sv" "$scratch/copy/rtl/"
(cd "$scratch/copy" && patch -p1 --forward --batch <"$patchfile" >/dev/null) \
    || die "the patch does not apply to rtl/okaphase_ctrl.sv"
cmp -s "$root/rtl/okaphase_ctrl.sv" "$scratch/copy/rtl/okaphase_ctrl.sv" \
    && die "the patch changed nothing"

rc=0
DECODER_RTL="$scratch/copy/rtl/okaphase_ctrl.sv" SIGNOFF_DIR="$scratch/bench" \
    bash "$root/benches/decoder.sh" >"$scratch/bench.log" 2>&1 || rc=$?
[ "$rc" = 0 ] || { cat "$scratch/bench.log" >&2; die "the bench did not complete on the faulty copy (exit $rc)"; }
tail -3 "$scratch/bench.log"
hold=$(sed -n 's/^hold_failures = \([0-9][0-9]*\)$/\1/p' "$scratch/bench.log")
[ -n "$hold" ] || die "no hold_failures figure in the bench's output"
[ "$hold" -gt 0 ] || die "the planted latch-enable fault was not caught (hold_failures = 0)"
echo "decoder-fault: PASS: the planted latch-enable fault gives hold_failures = $hold"
