#!/bin/sh
# Stand-in for ngspice that powers up (state lines and an .ic file with twelve nets)
# and then runs the trim scan with a clean exit and no data
case "$2" in
*_state.sp)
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
