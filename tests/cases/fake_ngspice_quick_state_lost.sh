#!/bin/sh
# Stand-in for ngspice whose scan loses the operating point from the quick power-up's
# state and not from the settled one; the scan then exits cleanly with no data
case "$2" in
*_state.sp)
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
    nodeset=$(sed -n 's/^\.include \(.*_state\.nodeset\)$/\1/p' "$2")
    if ! grep -q "v(settled)" "$nodeset"; then
        echo "Note: Transient op started"
    fi
    ;;
esac
exit 0
