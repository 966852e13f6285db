#!/bin/sh
# Stand-in for ngspice in the runner tests
# It writes out.txt, prints STAND_IN_LOG and ends with STAND_IN_STATUS.
if [ "$1" = "--version" ]; then
    echo "** ngspice-45 : stand-in of the runner tests"
    exit 0
fi
printf '1 0.5\n' > out.txt
printf '%s\n' "$STAND_IN_LOG"
exit "$STAND_IN_STATUS"
