#!/usr/bin/env bash
# The project's sign-off step of `make test`: the lock comparison, then the whole
# `signoff run`, then the pending list. Fails on SIGNOFF FAIL or ERROR, on a missing
# verdict, and on a failed lock; SIGNOFF OPEN passes with its pending rows printed.
# Only SIGNOFF PASS is signed off.
set -u
config=${1:-signoff/rebrail.toml}
jobs=${2:-$(nproc)}
mkdir -p build
signoff lock || { echo "run_signoff: signoff lock failed"; exit 1; }
log=build/signoff-run-$(basename "$config" .toml).log
signoff run "$config" -j "$jobs" 2>&1 | tee "$log"
rc=${PIPESTATUS[0]}
echo
echo "== signoff/pending (what is not met or not built yet) =="
cat signoff/pending
verdict=$(grep -E '^SIGNOFF (PASS|OPEN|FAIL|ERROR|PARTIAL)' "$log" | tail -n 1)
echo
echo "run_signoff: signoff exited $rc with: ${verdict:-no verdict}"
case "$verdict" in
  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$rc" -eq 0 ] || exit 1 ;;
  *) exit 1 ;;
esac
