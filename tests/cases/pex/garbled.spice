.subckt cellx vss na
Q0 na na vss npn
.ends cellx
