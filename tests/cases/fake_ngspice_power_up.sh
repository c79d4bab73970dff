#!/bin/sh
# Stand-in for ngspice that powers up and then runs the trim scan with a clean exit and no data
#   FAKE_MODE=stiff: the power-up at reltol 1e-3 stops with a timestep too small
#   FAKE_MODE=quick_lost: the scan loses the operating point unless the power-up was settled
#   FAKE_MODE=sweep_lost: a scan that sweeps the code loses the operating point
case "$2" in
*_state.sp)
    if [ "$FAKE_MODE" = stiff ] && grep -q "reltol=1e-3" "$2"; then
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
    if grep -q "reltol=1e-5 method=gear" "$2"; then
        echo ".ic v(settled) = 1.0" >> "$ic"
    fi
    ;;
*)
    echo "Circuit: * sylgap trim scan"
    if [ "$FAKE_MODE" = sweep_lost ] && grep -q "^dc vcode" "$2"; then
        echo "Note: Transient op started"
    fi
    if [ "$FAKE_MODE" = quick_lost ]; then
        nodeset=$(sed -n 's/^\.include \(.*_state\.nodeset\)$/\1/p' "$2")
        if ! grep -q "v(settled)" "$nodeset"; then
            echo "Note: Transient op started"
        fi
    fi
    ;;
esac
exit 0
