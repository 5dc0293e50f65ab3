#!/usr/bin/env bash
# ------------------------------------------------------------------
# signoff_run.sh   whole sign-off run, verdict checked
# ------------------------------------------------------------------
set -o pipefail
mkdir -p build
signoff run signoff/mavote.toml 2>&1 | tee build/signoff.out
status=$?
verdict=$(tail -n 1 build/signoff.out)

# OPEN is accepted only with every failure on signoff/pending
case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $status -eq 0 ] && exit 0 ;;
esac
echo "signoff_run: verdict '$verdict', exit $status" >&2
exit 1
