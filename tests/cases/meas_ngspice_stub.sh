#!/bin/sh
# stand-in for ngspice, behaviour chosen by MEAS_STUB_MODE
echo "stub ngspice $*"
case "${MEAS_STUB_MODE:-quiet}" in
  quiet)
    exit 0 ;;
  old)
    echo "Title: stale" > "$MEAS_STUB_RAW"
    touch -d '2 hours ago' "$MEAS_STUB_RAW"
    exit 0 ;;
  aborted)
    echo "Title: partial" > "$MEAS_STUB_RAW"
    echo "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"ring\""
    echo "tran simulation(s) aborted"
    exit 0 ;;
  error)
    echo "Title: partial" > "$MEAS_STUB_RAW"
    echo "Error: no such vector v(out)"
    exit 0 ;;
  status)
    echo "stub failure" >&2
    exit 3 ;;
  sleep)
    sleep 30
    exit 0 ;;
esac
echo "unknown MEAS_STUB_MODE $MEAS_STUB_MODE" >&2
exit 2
