#!/bin/sh
# Stand-in for ngspice whose power-up at reltol 1e-3 stops with a timestep too small,
# and which powers up at any other accuracy; the trim scan then exits cleanly with no data
case "$2" in
*_state.sp)
    if grep -q "reltol=1e-3" "$2"; then
        echo "doAnalyses: TRAN:  Timestep too small; time = 1.035e-05, timestep = 1.25e-19"
        exit 0
    fi
    echo "state_vref = 5.0e-01"
    echo "state_ptat = 4.2e-02"
    ic="${2%.sp}.ic"
    : > "$ic"
    for n in 1 2 3 4 5 6 7 8 9 10 11 12; do
        echo ".ic v(n$n) = 1.0" >> "$ic"
    done
    ;;
*)
    echo "Circuit: * sylgap trim scan"
    ;;
esac
exit 0
