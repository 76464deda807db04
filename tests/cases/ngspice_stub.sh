#!/bin/sh
# Stand-in ngspice for Make tests

# stop with SIGTERM on a deck whose title holds STUB_KILL, once STUB_HOLD exists when that is set
if [ "$1" = "-b" ] && [ -n "$STUB_KILL" ] && head -n 1 "$2" | grep -q -- "$STUB_KILL"; then
  head -n 1 "$2" >> "$STUB_LOG"
  if [ -n "$STUB_HOLD" ]; then
    while [ ! -e "$STUB_HOLD" ]; do sleep 0.1; done
  fi
  kill -TERM $$
fi
# run every other deck in the real ngspice
exec "$STUB_REAL" "$@"
